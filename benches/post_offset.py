"""Offset of the held samples at VCM."""

import measure


def run():
    parser = measure.options("Mean held output (and ADC sample) minus sampled input, with VIN at VCM.")
    parser.add_argument("--file", default="offset.dat", help="wrdata file in the run folder")
    parser.add_argument("--skip", type=int, default=0, help="held samples dropped from the start")
    parser.add_argument("--samples", type=int, default=2, help="held samples needed after the skip")
    parser.add_argument("--vcm", type=float, default=0.8, help="signal ground, V")
    arguments = parser.parse_args()
    folder, vdd = measure.setting(arguments)
    data = measure.read_wrdata(folder / arguments.file)
    samples = measure.held_samples(data, vdd, skip_cycles=arguments.skip, least=arguments.samples, ready=arguments.ready)
    offset = measure.offset_mv(samples, arguments.vcm)
    measure.report({"offset_mv": offset, "offset_abs_mv": abs(offset),
                    "adc_offset_mv": measure.offset_mv(samples, arguments.vcm, signal="adc")})


if __name__ == "__main__":
    measure.main(run)
