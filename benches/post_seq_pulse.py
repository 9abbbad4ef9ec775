"""Runts on READY after the sweep's EN and RST_N low pulses (second run of benches/seq_pulse.sp)."""

import measure


def run():
    parser = measure.options("Widest clear pulse that leaves READY above VDD/2 while RUN is below it, and the longest such runt.")
    parser.add_argument("--file", default=measure.SWEEP_FILE, help="wrdata file in the run folder")
    parser.add_argument("--pulses", type=int, required=True, help="pulses on each of EN and RST_N")
    arguments = parser.parse_args()
    folder, vdd = measure.setting(arguments)
    data = measure.read_wrdata(folder / arguments.file, measure.sweep_columns())
    pulses = measure.clear_pulses(data, vdd)
    measure.check_sweep(pulses, arguments.pulses)
    for pulse in sorted(pulses, key=lambda pulse: (pulse.pin, pulse.width)):
        measure.progress(f"{pulse.pin.upper():3} unit {pulse.unit} at {pulse.fall * 1e6:.4f} us, {pulse.width * 1e9:.3f} ns: "
                         f"runt {pulse.runt * 1e9:.3f} ns, READY up to {pulse.ready_peak:.3f} V with RUN low")
    figures = measure.runt_figures(pulses)
    if not figures["runt_pulses"]:
        widths = [pulse.width * 1e9 for pulse in pulses]
        print(f"no runt: READY stayed under VDD/2 while RUN was, after all {len(pulses)} pulses of "
              f"{min(widths):.2f} to {max(widths):.2f} ns on EN and RST_N", flush=True)
    measure.report(figures)


if __name__ == "__main__":
    measure.main(run)
