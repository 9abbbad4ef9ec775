"""Supply rejection of the held samples, or the floor of the run without tones."""

import measure


def run():
    parser = measure.options("Supply tones in the held samples of the run with tones (psrr_tone.dat), or with "
                             "--floor the content at both tone frequencies of the run without them (psrr_none.dat).")
    parser.add_argument("--enable-us", type=float, required=True, help="time at which EN rises, us")
    parser.add_argument("--start-us", type=float, default=10, help="first sample this long after enable, us")
    parser.add_argument("--samples", type=int, default=100, help="held samples used: 100 for the DFT, fewer for a fit")
    parser.add_argument("--tone-mv", type=float, default=20, help="amplitude of each supply tone, mV")
    parser.add_argument("--floor", action="store_true",
                        help="read the run without tones (psrr_none.dat) by the same fit, in place of the run with them")
    arguments = parser.parse_args()
    folder, vdd = measure.setting(arguments)
    after = (arguments.enable_us + arguments.start_us) * 1e-6
    name = "psrr_none.dat" if arguments.floor else "psrr_tone.dat"
    samples = measure.held_samples(measure.read_wrdata(folder / name), vdd, after=after,
                                   least=arguments.samples, ready=arguments.ready)
    measure.progress("DFT of 100 samples" if arguments.samples == 100 else f"least-squares fit over {arguments.samples} samples")
    if arguments.floor:
        floor_10k, floor_730k = measure.tone_floor(samples, arguments.samples)
        figures = {"none_10k_uv": floor_10k * 1e6, "none_730k_uv": floor_730k * 1e6}
    else:
        figures = measure.psrr(samples, count=arguments.samples, level=arguments.tone_mv * 1e-3)
    measure.report(figures)


if __name__ == "__main__":
    measure.main(run)
