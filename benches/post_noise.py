"""Noise contributions of the noise bench, grouped by block and switch."""

import math
import os
import re

import measure

# Files the deck prints from the integrated noise plot of each phase
PHASES = (("hold", "noise_hold.txt"), ("frozen", "noise_frozen.txt"))

# Generators must add up to the total (power) to this fraction
SUM_TOLERANCE = 1e-3

# Known answer: kT/C of 1 kohm on 1 pF, integrated to 10 GHz (the cut loses 0.5 %), within 2 %
KAT_FARAD = 1e-12
KAT_TOLERANCE = 0.02
BOLTZMANN = 1.380649e-23

# Groups reported, in print order
GROUPS = ("ota", "s2_vcm", "s1_vin", "s3", "load_switch", "ties", "adc_tg", "adc_pre", "bias", "supply", "other")

LINE = re.compile(r"^\s*onoise_total([._])(\S+)\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"^\s*onoise_total\s*=\s*(\S+)\s*$")


def read_plot(path):
    """(total, {generator: integrated rms V}) from an ngspice 'print all' of a noise2 plot."""
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    total = None
    names = {}
    with open(path) as handle:
        for line in handle:
            match = TOTAL.match(line)
            if match:
                total = float(match.group(1))
                continue
            match = LINE.match(line)
            if match:
                names[match.group(2)] = float(match.group(3))
    if total is None or not names:
        raise measure.MeasureError(f"{path}: no onoise_total or no generators")
    # A generator's parts are its name plus .part (MOSFETs) or _part (resistors): keep whole devices
    devices = {name: value for name, value in names.items()
               if not any(name != other and (name.startswith(other + ".") or name.startswith(other + "_"))
                          for other in names)}
    return total, devices


def group_of(device):
    """Group of a generator such as m.xh.xsc.xs2n.msky130_fd_pr__nfet_01v8_lvt or r.xh.rcm."""
    parts = device.split(".")
    if len(parts) < 3 or parts[1] not in ("xh", "xs"):
        return "other"
    kind, block = parts[0], parts[2]
    if kind == "r":
        return {"rcm": "s2_vcm", "rvin": "s1_vin", "rsup": "supply"}.get(block, "other")
    if block == "xota":
        return "ota"
    if block == "xbias":
        return "bias"
    if len(parts) < 4:
        return "other"
    switch = parts[3]
    if block == "xsc":
        if switch in ("xs1n", "xs1p", "xs1bn", "xs1bp", "xs1cn", "xs1cp"):
            return "s1_vin"
        if switch in ("xs2n", "xs2p", "xs2bn", "xs2bp", "xs2cn", "xs2cp"):
            return "s2_vcm"
        if switch.startswith("xs3"):
            return "s3"
        if switch in ("xl1n", "xl1p", "xl2n", "xl2p"):
            return "load_switch"
        if switch in ("xtbn", "xtcn"):
            return "ties"
    if block == "xadc":
        if switch in ("xtn", "xtp"):
            return "adc_tg"
        if switch in ("xpn", "xpp"):
            return "adc_pre"
    return "other"


def run():
    parser = measure.options("Noise of each block and switch, both phases added in power.")
    arguments = parser.parse_args()
    folder, _ = measure.setting(arguments)

    # The sparse solver, not KLU, must have run the noise analyses
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if "Using KLU" in text or "Using SPARSE" not in text:
        raise measure.MeasureError("the noise runs did not use the sparse solver")

    # Integration and temperature: the deck's kT/C against the corner's
    match = re.search(r"^kat_ktc_uv = (\S+)\s*$", text, re.M)
    word = os.environ.get("SIGNOFF_TEMP")
    if not match or not word:
        raise measure.MeasureError("no known-answer figure in run.log or no SIGNOFF_TEMP")
    expect = math.sqrt(BOLTZMANN * (float(word) + 273.15) / KAT_FARAD) * 1e6
    if abs(float(match.group(1)) / expect - 1) > KAT_TOLERANCE:
        raise measure.MeasureError(f"kT/C reads {float(match.group(1)):.2f} uV against {expect:.2f} uV")

    power = {group: {phase: 0.0 for phase, _ in PHASES} for group in GROUPS}
    resistors = {}
    figures = {}
    for phase, name in PHASES:
        total, devices = read_plot(folder / name)
        added = sum(value ** 2 for value in devices.values())
        if abs(added - total ** 2) > SUM_TOLERANCE * total ** 2:
            raise measure.MeasureError(f"{phase}: generators add to {math.sqrt(added) * 1e6:.2f} uV, "
                                       f"total {total * 1e6:.2f} uV")
        for device, value in devices.items():
            power[group_of(device)][phase] += value ** 2
            if device.startswith("r."):
                resistors[device] = resistors.get(device, 0.0) + value ** 2
        ranked = sorted(devices.items(), key=lambda item: -item[1])[:8]
        for device, value in ranked:
            measure.progress(f"{phase}: {device} {value * 1e6:.2f} uV")

    # The 1 Gohm DC path must be noiseless; every other resistor of the two slices must make noise
    for device, value in resistors.items():
        if "rdch" in device:
            if value > 0:
                raise measure.MeasureError(f"{device}: the bench-only DC path makes noise")
        elif device.split(".")[1:2] in (["xh"], ["xs"]) and not value > 0:
            raise measure.MeasureError(f"{device}: a resistor without noise")

    for group in GROUPS:
        figures[f"noise_{group}_uv"] = math.sqrt(sum(power[group].values())) * 1e6

    # The output figure referred to the input: over the nominal gain
    match = re.search(r"^total_uv = (\S+)\s*$", text, re.M)
    if not match:
        raise measure.MeasureError("no total_uv line in run.log")
    figures["total_input_uv"] = float(match.group(1)) / measure.gain_setting(arguments)
    figures["noise_ota_hold_uv"] = math.sqrt(power["ota"]["hold"]) * 1e6
    figures["noise_ota_frozen_uv"] = math.sqrt(power["ota"]["frozen"]) * 1e6
    measure.report(figures)


if __name__ == "__main__":
    measure.main(run)
