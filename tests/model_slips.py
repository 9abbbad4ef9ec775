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
        ('tau_b = (p["r_on_s2"] + R_VCM) * p["c_s"]', 'tau_b = p["r_on_s2"] * p["c_s"]')],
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
