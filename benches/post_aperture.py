"""Sampling instant: CLK's fall at the pin to the effective sample, and the share of S3's gate."""

import measure

# S3's gates at the switch network's pins: P1E (NMOS) and P1EB (PMOS)
P1E, P1EB = "xdut.p1e", "xdut.p1eb"


def run():
    parser = measure.options("Delay from CLK's fall to the effective sampling instant, from a rising and a falling ramp through VCM.")
    parser.add_argument("--file", default="aperture.dat", help="wrdata file in the run folder")
    parser.add_argument("--vcm", type=float, default=0.8, help="signal ground, V")
    parser.add_argument("--tolerance-mv", type=float, default=2.0, help="VIN's largest distance from VCM at CLK's fall, mV")
    arguments = parser.parse_args()
    folder, vdd = measure.setting(arguments)
    data = measure.read_wrdata(folder / arguments.file, names=measure.SIGNALS + (P1E, P1EB))
    samples = measure.held_samples(data, vdd, least=2, ready=arguments.ready)
    delay, offset, up, down = measure.aperture(data, samples, arguments.vcm, tolerance=arguments.tolerance_mv * 1e-3)
    measure.progress(f"slopes {up / 1e3:.4f} and {down / 1e3:.4f} mV/us, offset {offset * 1e3:.4f} mV")
    p1e = measure.gate_delay(data, P1E, samples.start, vdd, "fall")
    p1eb = measure.gate_delay(data, P1EB, samples.start, vdd, "rise")

    # aperture_delay_ns = p1e_delay_ns - lag_after_p1e_ns: the lag is how far before P1E's fall
    # the effective instant lies (the input network's tracking and S3's turn-off)
    measure.report({"aperture_delay_ns": delay * 1e9, "p1e_delay_ns": p1e * 1e9,
                    "lag_after_p1e_ns": (p1e - delay) * 1e9, "p1eb_delay_ns": p1eb * 1e9,
                    "slope_mv_per_us": up / 1e3})


if __name__ == "__main__":
    measure.main(run)
