"""Transfer of the held samples."""

import measure


def run():
    parser = measure.options("Worst and mean held output minus sampled input; the ADC sample apart.")
    parser.add_argument("--file", default="transfer.dat", help="wrdata file in the run folder")
    parser.add_argument("--skip", type=int, default=0, help="held samples dropped from the start")
    parser.add_argument("--samples", type=int, default=5, help="held samples needed after the skip")
    arguments = parser.parse_args()
    folder, vdd = measure.setting(arguments)
    data = measure.read_wrdata(folder / arguments.file)
    samples = measure.held_samples(data, vdd, skip_cycles=arguments.skip, least=arguments.samples, ready=arguments.ready)
    measure.report(measure.transfer(samples, measure.gain_setting(arguments)))


if __name__ == "__main__":
    measure.main(run)
