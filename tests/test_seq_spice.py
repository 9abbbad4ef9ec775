"""Sequencer netlist script: the SPEF's wire capacitance against hand-worked cases."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def type_out(tmp_path, spef):
    """Run flow/seq_spice.py on the test netlist with one SPEF case; (exit code, output text, stderr)."""
    output = tmp_path / "hoksa_seq.spice"
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "seq_spice.py"), str(CASES / "seq_spice_top.v"),
                          "--spef", str(CASES / spef), "--kit", str(CASES / "seq_spice_kit.spice"), "-o", str(output)],
                         capture_output=True, text=True)
    return run.returncode, output.read_text() if output.exists() else "", run.stderr


def capacitors(text):
    """{(node, node): fF} of the C lines in the typed-out subcircuit."""
    found = {}
    for name, first, second, value in re.findall(r"^(C\S+) (\S+) (\S+) ([\d.e+-]+)f$", text, re.M):
        found[(first, second)] = float(value)
    return found


def test_ground_and_coupling(tmp_path):
    code, text, error = type_out(tmp_path, "seq_spice_good.spef")
    assert code == 0, error
    caps = capacitors(text)
    # _0_: 1 + 1.5 fF to ground, its pin and inner node summed
    assert caps[("_0_", "VSS")] == pytest.approx(2.5)
    assert caps[("run", "VSS")] == pytest.approx(2.0)
    # each coupling once, though listed under both nets
    assert caps[("_0_", "bias_en")] == pytest.approx(0.5)
    assert caps[("_0_", "run")] == pytest.approx(0.5)
    assert len([pair for pair in caps if "VSS" not in pair]) == 2
    # 8.4 fF to ground and 1 fF of coupling
    assert "(9.4 fF over 7 nets)" in text


def test_missing_net_refused(tmp_path):
    code, text, error = type_out(tmp_path, "seq_spice_missing_net.spef")
    assert code != 0 and "ready" in error and not text


def test_garbled_line_refused(tmp_path):
    code, text, error = type_out(tmp_path, "seq_spice_garbled.spef")
    assert code != 0 and "can't read" in error and not text


def test_no_unit_refused(tmp_path):
    code, text, error = type_out(tmp_path, "seq_spice_no_unit.spef")
    assert code != 0 and "C_UNIT" in error and not text
