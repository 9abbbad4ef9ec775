"""Gain error of the held samples."""

import measure


def parser():
    """The options of the gain bench's post line in signoff/hoksa.toml; doc/plots.py reads them too."""
    parser = measure.options("Worst gain error of the endpoint line and each segment, from five held samples.")
    parser.add_argument("--file", default="gain.dat", help="wrdata file in the run folder")
    parser.add_argument("--skip", type=int, default=0, help="held samples dropped from the start")
    parser.add_argument("--samples", type=int, default=5, help="held samples used after the skip, one per input level")
    return parser


def samples_of(folder, vdd, arguments):
    """The held samples that the gain figures are measured on: the first --samples after --skip."""
    data = measure.read_wrdata(folder / arguments.file)
    samples = measure.held_samples(data, vdd, skip_cycles=arguments.skip, least=arguments.samples, ready=arguments.ready)
    if len(samples.adc) > arguments.samples:
        measure.progress(f"using the first {arguments.samples} of {len(samples.adc)} held samples")
        samples = measure.HeldSamples(*(column[:arguments.samples] for column in samples))
    return samples


def run():
    arguments = parser().parse_args()
    folder, vdd = measure.setting(arguments)
    samples = samples_of(folder, vdd, arguments)
    measure.report(measure.gain(samples, measure.gain_setting(arguments)))


if __name__ == "__main__":
    measure.main(run)
