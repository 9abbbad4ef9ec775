"""Supply rejection of the held samples."""

import measure


def run():
    parser = measure.options("Supply tones in the held samples, from the run with tones minus the run without.")
    parser.add_argument("--enable-us", type=float, required=True, help="time at which EN rises, us")
    parser.add_argument("--start-us", type=float, default=10, help="first sample this long after enable, us")
    parser.add_argument("--samples", type=int, default=100, help="held samples used: 100 for the DFT, fewer for a fit")
    parser.add_argument("--tone-mv", type=float, default=20, help="amplitude of each supply tone, mV")
    parser.add_argument("--floor", action="store_true", help="also the 10 kHz content of the run without tones")
    arguments = parser.parse_args()
    folder, vdd = measure.setting(arguments)
    after = (arguments.enable_us + arguments.start_us) * 1e-6
    runs = []
    for name in ("psrr_tone.dat", "psrr_none.dat"):
        data = measure.read_wrdata(folder / name)
        runs.append(measure.held_samples(data, vdd, after=after, least=arguments.samples, ready=arguments.ready))
    figures = measure.psrr(*runs, count=arguments.samples, level=arguments.tone_mv * 1e-3)
    measure.progress("DFT of 100 samples" if figures["method_dft"] else f"least-squares fit over {arguments.samples} samples")
    if arguments.floor:
        figures["none_10k_uv"] = measure.tone_floor(runs[1], arguments.samples) * 1e6
    measure.report(figures)


if __name__ == "__main__":
    measure.main(run)
