"""Held samples across gain changes from the GAIN pins."""

import measure


def run():
    parser = measure.options("The last ready sample before each gain change, the first after it, and every ready "
                             "sample against the gain applied.")
    parser.add_argument("--file", default="modes.dat", help="wrdata file in the run folder")
    parser.add_argument("--vcm", type=float, default=0.8, help="signal ground, V")
    arguments = parser.parse_args()
    folder, vdd = measure.setting(arguments)
    data = measure.read_wrdata(folder / arguments.file, names=measure.MODE_SIGNALS)
    measure.report(measure.mode_changes(data, vdd, vcm=arguments.vcm))


if __name__ == "__main__":
    measure.main(run)
