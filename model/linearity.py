"""Model transfer over the ADC's codes, at each gain.

The held output of the model at each of the 10-bit ADC's 1024 output code centres from 0.4 to
1.2 V, at gains 1, 2 and 4: the input for a code centre v is VCM + (v - VCM) / G, and the OTA's
input the integral of dv / A(v) from VCM to OUT, A interpolated in dB between the open-loop gains
measured at OUT = 0.4, 0.8 and 1.2 V, per corner and gain, from the model bench's records of a
sign-off run (folders CORNER at gain 1, CORNER_gain_G at gain G). Prints INL and DNL in LSB
against the endpoint line, and writes them to a Markdown record.

Gain 1 must have a usable record at every corner. A gain-2 or gain-4 corner without a run folder is
written down as not run; a folder without its record, or a record that cannot be read or is of
another corner or gain, stops the record.
"""

import argparse
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import hoksa_model as model  # noqa: E402

CODES = 1024
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
REQUIRED_GAINS = (1,)       # the model row runs gain 1 at every corner
LIMITS = ROOT / "signoff" / "hoksa.limits.toml"
NOT_RUN = "not run"


class LinearityError(Exception):
    """Records that cannot give the linearity record."""


def corner_table(path=LIMITS):
    """{corner: (vdd, temp)} of the locked limits file, for each of CORNERS."""
    try:
        corners = {corner["name"]: (float(corner["vdd"]), float(corner["temp"]))
                   for corner in tomllib.loads(Path(path).read_text()).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise LinearityError(f"{path}: no corner table ({error})") from None
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise LinearityError(f"{path}: no corner {', '.join(missing)}")
    return corners


def run_folder(folder, corner, gain):
    """The model bench's folder of one corner at one gain, as signoff names it: CORNER at gain 1,
    CORNER_gain_G for a row's at = {gain = G}, CORNER_gain_G.0 for `signoff sim --at gain=G`."""
    if gain == 1:
        return Path(folder) / corner
    names = [Path(folder) / f"{corner}_gain_{gain}", Path(folder) / f"{corner}_gain_{gain}.0"]
    found = [name for name in names if name.exists()]
    if len(found) > 1:
        raise LinearityError(f"both {found[0]} and {found[1]}: two runs of gain {gain} at {corner}")
    return found[0] if found else names[0]


def transfer(parameters, gain=None):
    """Input code centres and the model's held outputs (V) at the record's gain."""
    gain = parameters["gain"] if gain is None else gain
    out = model.V_LO + (np.arange(CODES) + 0.5) * model.LSB
    vin = model.VCM + (out - model.VCM) / gain
    held = np.array([model.held_output(parameters, v) for v in vin])
    return vin, held


def linearity(held):
    """INL against the endpoint line and DNL of the steps, both in LSB of the held output's own span."""
    step = (held[-1] - held[0]) / (CODES - 1)
    line = held[0] + step * np.arange(CODES)
    inl = (held - line) / model.LSB
    dnl = np.diff(held) / step - 1
    return inl, dnl, step


def figures(parameters, gain):
    """INL, DNL, endpoint gain error against G, and the mid-scale error at the output."""
    vin, held = transfer(parameters, gain)
    inl, dnl, step = linearity(held)
    ideal = model.VCM + gain * (vin - model.VCM)
    return {"inl": float(np.max(np.abs(inl))), "dnl": float(np.max(np.abs(dnl))),
            "gain_pct": (step / model.LSB - 1) * 100, "mid_mv": float(held[CODES // 2] - ideal[CODES // 2]) * 1e3}


def collect(folder, corners, gains=model.GAINS, required=REQUIRED_GAINS):
    """A row for every gain and corner: its figures, or NOT_RUN where a gain outside required has no record.

    A missing record at a required gain, or any record that is there but refused, is an error.
    """
    rows, failed = [], []
    for gain in gains:
        for corner in CORNERS:
            run = run_folder(folder, corner, gain)
            path = run / "model.json"
            row = {"gain": gain, "corner": corner, "path": path}
            # No run folder: the run did not measure it. A folder without its record is a failed run.
            if not run.exists() and gain not in required:
                rows.append(row | {"status": NOT_RUN})
                print(f"linearity: gain {gain}, {corner}: {NOT_RUN} (no {run})", flush=True)
                continue
            vdd, temp = corners[corner]
            try:
                parameters = model.read_corner(path, corner, vdd, temp, gain)
            except model.CornerDataError as error:
                failed.append(f"gain {gain}, {corner}: {error}")
                continue
            stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
            row |= figures(parameters, gain) | {"status": "run", "stamp": stamp.strftime("%Y-%m-%d %H:%M UTC")}
            rows.append(row)
            print(f"linearity: gain {gain}, {corner}: INL {row['inl']:.4f} LSB, DNL {row['dnl']:.2e} LSB, "
                  f"endpoint gain error {row['gain_pct']:+.4f} %", flush=True)
    if failed:
        raise LinearityError("no usable record where one is needed:\n  " + "\n  ".join(failed))
    return rows


def commit_name():
    """The checkout's commit."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"


def record(rows, folder, run, commit):
    """The Markdown record."""
    lines = [
        "# Linearity from the model",
        "",
        "Generated by model/linearity.py (`make linearity`); do not edit by hand.",
        "",
        "These figures come from the model, not from a transistor run. The model's held output at",
        f"each of the ADC's {CODES} output code centres from 0.4 to 1.2 V is VCM + (C_S/C_F)(VIN - VCM) - v_d / beta,",
        "with VIN = VCM + (OUT - VCM) / G at gain G, where v_d, the OTA's input, is the integral of dv / A(v)",
        "from VCM to OUT, beta comes from the capacitances measured at that gain (C_S of the groups in use,",
        "C_X with the unused groups tied to X) and A(v) is interpolated in dB between the open-loop gains",
        "measured at OUT = 0.4, 0.8 and 1.2 V, at each corner. It holds finite gain alone: offset, charge",
        "injection, the ADC switch's pedestal and settling are left out. INL is against the endpoint line,",
        "DNL over each step, both in LSB of 0.78125 mV at the output; the endpoint gain error is against G.",
        "",
        f"Parameters from the model bench's records in {folder}/CORNER/model.json (gain 1) and",
        f"{folder}/CORNER_gain_G/model.json (gains 2 and 4), written by {run}, with the OTA and bias",
        "extracted and the switch network and the clock generator schematic; this record was made at",
        f"checkout {commit}. A gain and corner that the run did not measure reads \"{NOT_RUN}\".",
        "",
        "| gain | corner | record written | INL (LSB) | DNL (LSB) | endpoint gain error (%) | mid-scale error (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["status"] == NOT_RUN:
            lines.append(f"| {row['gain']} | {row['corner']} | {NOT_RUN} | - | - | - | - |")
        else:
            lines.append(f"| {row['gain']} | {row['corner']} | {row['stamp']} | {row['inl']:.4f} | {row['dnl']:.2e} | "
                         f"{row['gain_pct']:+.4f} | {row['mid_mv']:+.4f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/hoksa/spec/model", help="the model bench's run folders")
    parser.add_argument("--doc", default="doc/linearity.md", help="Markdown record to write")
    parser.add_argument("--run", default="the last signoff run of signoff/hoksa.toml", help="the run that wrote the records, for the record")
    arguments = parser.parse_args()
    try:
        rows = collect(Path(arguments.runs), corner_table())
    except LinearityError as error:
        sys.exit(f"linearity: {error}")
    Path(arguments.doc).write_text(record(rows, arguments.runs, arguments.run, commit_name()))
    print(f"linearity: wrote {arguments.doc}", flush=True)


if __name__ == "__main__":
    main()
