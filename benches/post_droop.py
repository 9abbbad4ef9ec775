"""Droop of the held output with the clock stopped, at both ends of the range."""

import measure


def run():
    parser = measure.options("Drift rate of OUT in the two stopped holds, the longest hold within 0.4 mV, "
                             "and the droop's share of the gain error.")
    parser.add_argument("--file", default="droop.dat", help="wrdata file in the run folder")
    arguments = parser.parse_args()
    folder, vdd = measure.setting(arguments)
    data = measure.read_wrdata(folder / arguments.file, names=measure.SIGNALS + ("ready",))

    # Check the sequencer: READY rises after one hold, and both fitted windows follow it
    after = None
    if arguments.ready:
        measure.held_samples(data, vdd, ready=True)
        after = measure.ready_rise(data, vdd)
    measure.report(measure.droop(data, vdd, after=after))


if __name__ == "__main__":
    measure.main(run)
