"""Model slips against the model's tests.

Applies each slip, one at a time, to a scratch copy of the checkout's model/hoksa_model.py and
runs tests/test_model.py there; prints which tests catch it, or MISSED. Outside CI: run
`python3 tests/model_slips.py` from the checkout's root.
"""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# each slip: the lines it changes in model/hoksa_model.py, as (text, its slipped form)
SLIPS = {
    "source and sink slew swapped": [
        ('V_LO, p["gm_1v2"], p["i_slew_source"]', 'V_LO, p["gm_1v2"], p["i_slew_sink"]'),
        ('V_HI, p["gm_0v4"], p["i_slew_sink"]', 'V_HI, p["gm_0v4"], p["i_slew_source"]')],
    "Gm levels swapped": [
        ('V_LO, p["gm_1v2"], p["i_slew_source"]', 'V_LO, p["gm_0v4"], p["i_slew_source"]'),
        ('V_HI, p["gm_0v4"], p["i_slew_sink"]', 'V_HI, p["gm_1v2"], p["i_slew_sink"]')],
    "clock delay doubled": [
        ('"t_total": p["t_clk_p2"] + large + second', '"t_total": 2 * p["t_clk_p2"] + large + second')],
    "C_F beta for C_F (1 - beta)": [
        ("return c_o + c_adc + c_f * (1 - beta)", "return c_o + c_adc + c_f * beta")],
    "R_VCM dropped": [
        ('return R_VCM * p["c_s"] + sum(', 'return sum(')],
    "second-order term dropped": [
        ('"t_total": p["t_clk_p2"] + large + second', '"t_total": p["t_clk_p2"] + large')],
    "second-order term through slewing too": [
        ("eps_linear = min(eps * max(b, 1.0), 1.0)", "eps_linear = eps")],
    "kT in Celsius": [
        ('kt = K_B * (p["temp_c"] + 273.15)', 'kt = K_B * p["temp_c"]')],
    "beta dropped from the hold noise": [
        ('"ota_hold": kt * p["gamma_ota"] / (beta * c_hold)', '"ota_hold": kt * p["gamma_ota"] / c_hold')],
    "C_X dropped from beta": [
        ("return c_f / (c_s + c_f + c_x)", "return c_f / (c_s + c_f)")],
    "the full-scale input not divided by the gain": [
        ("return vcm + (V_HI - vcm) / gain, vcm + (V_LO - vcm) / gain", "return V_HI, V_LO")],
    "every group counted at every gain": [
        ("units = {group: GROUP_UNITS[group] for group in GROUPS[int(gain)]}", "units = dict(GROUP_UNITS)")],
    "each group's plate through its S2 times the whole C_S": [
        ("sum(switches[k] * c_k ** 2 for k, c_k in groups.items()) / p[\"c_s\"]",
         "sum(switches[k] * c_k for k, c_k in groups.items())")],
    "group A's S2 for every group": [
        ('return {"a": p["r_on_s2"], "b": p["r_on_s2_b"], "c": p["r_on_s2_c"]}',
         'return {"a": p["r_on_s2"], "b": p["r_on_s2"], "c": p["r_on_s2"]}')],
    "load switch term without its sample-phase part": [
        ('"load_switch": load_hold + load_sample * frozen ** 2', '"load_switch": load_hold')],
    "load switch term on the whole load": [
        ('load_hold = switched_load_noise(kt, hold_load(c_fixed,', 'load_hold = switched_load_noise(kt, hold_load(p["c_o"],')],
    "gain of the record not compared": [
        ('if gain is not None and checked["gain"] != gain:', 'if False:')],
    "held error from A at the final level": [
        ("out = ideal - input_voltage(p, out) / beta",
         "out = vcm + (ideal - vcm) / (1 + gain_error(beta, open_loop_gain(p, out)))")],
}


def main():
    missed = []
    for name, edits in SLIPS.items():
        with tempfile.TemporaryDirectory() as scratch:
            copy = Path(scratch) / "checkout"
            shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
            path = copy / "model" / "hoksa_model.py"
            text = path.read_text()
            for old, new in edits:
                if text.count(old) != 1:
                    sys.exit(f"model_slips: {name}: {old!r} is not in the model exactly once")
                text = text.replace(old, new)
            path.write_text(text)
            done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_model.py"],
                                  cwd=copy, capture_output=True, text=True)
        failed = [line.split("::")[1].split(" ")[0] for line in done.stdout.splitlines() if line.startswith("FAILED")]
        if done.returncode == 0:
            missed.append(name)
        print(f"model_slips: {name}: " + (f"caught by {', '.join(failed)}" if failed else "MISSED"), flush=True)
    print(f"model_slips: {len(SLIPS) - len(missed)} of {len(SLIPS)} slips caught")
    sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
