"""Settling of the stretched hold, both edges."""

import measure


def run():
    parser = measure.options("Time from CLK falling to the last exit from the band around the fitted final value.")
    parser.add_argument("--band-mv", type=float, default=0.4, help="settling band, mV either side")
    parser.add_argument("--signal", default="adc", choices=["adc", "out"], help="node that settles")
    arguments = parser.parse_args()
    folder, vdd = measure.setting(arguments)
    figures = {}
    for edge, direction in (("rise", 1), ("fall", -1)):
        data = measure.read_wrdata(folder / f"settle_{edge}.dat")

        # Check the sequencer: READY rises after one hold, and the stretched hold is one it marks valid
        if arguments.ready:
            measure.held_samples(data, vdd, ready=True, least=2)
        seconds, check, step = measure.settle(data, vdd, tolerance=arguments.band_mv * 1e-3, signal=arguments.signal)

        # Catch swapped files
        if step * direction <= 0:
            raise measure.MeasureError(f"settle_{edge}.dat steps by {step * 1e3:.1f} mV, the wrong way for a {edge}")
        figures[f"{edge}_ns"] = seconds * 1e9
        figures[f"{edge}_err450_mv"] = check * 1e3
    measure.report(figures)


if __name__ == "__main__":
    measure.main(run)
