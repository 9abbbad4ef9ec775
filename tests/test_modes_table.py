"""The gain table's reading of signoff's lines and its verdicts."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import modes_table  # noqa: E402


def run(bench, corner, gain, lines, code=0):
    return {"bench": bench, "corner": corner, "gain": gain, "command": f"signoff sim {bench}", "code": code,
            "lines": lines, "seconds": 1.0}


def figure(name):
    return next(item for item in modes_table.FIGURES if item.name == name and item.bench in ("noise", "stability", "offset", "supply", "transfer"))


def test_reads_the_run_corner_and_gain_alone():
    lines = ["stability tt gain=2.0: pm_hold_deg=80.2, pm_sample_deg=59.883, ugf_h=4.2051e+06",
             "stability tt gain=2.0 temp=-40: pm_hold_deg=80.036, pm_sample_deg=44.1",
             "row stability_hold, met on the schematic: 80.2 deg (at least 60) at tt gain=2.0",
             "Not a sign-off. Schematic of hoksa_sc; runs in build/modes/gain2/stability.tt/spec"]
    figures = modes_table.figures_of(run("stability", "tt", 2, lines))
    assert figures == {"pm_hold_deg": 80.2, "pm_sample_deg": 59.883, "ugf_h": 4.2051e6}


def test_refuses_a_line_of_another_gain_or_a_garbled_figure():
    with pytest.raises(ValueError, match="gain=4.0"):
        modes_table.figures_of(run("stability", "tt", 2, ["stability tt gain=4.0: pm_hold_deg=80.2"]))
    assert "not a number" in modes_table.failure(run("stability", "tt", 2, ["stability tt gain=2.0: pm_hold_deg=8x0.2"]))


@pytest.mark.parametrize("value, text, verdict", [(45.1, "45.1", "met"), (44.9, "**44.9** (missed)", "missed")])
def test_minimum_limit(value, text, verdict):
    found = modes_table.cell(figure("pm_sample_deg"), run("stability", "ss_hot", 4, [f"stability ss_hot gain=4.0: pm_sample_deg={value}"]), 4, True)
    assert found == (text, verdict)


@pytest.mark.parametrize("value, text, verdict", [(299.0, "299", "met"), (301.0, "**301** (missed)", "missed")])
def test_maximum_limit_at_its_corners_alone(value, text, verdict):
    noise = figure("total_uv")
    assert modes_table.cell(noise, run("noise", "ff_hot", 2, [f"noise ff_hot gain=2.0: total_uv={value}"]), 2, True) == (text, verdict)
    # at tt the specification states no noise limit: printed as measured
    assert modes_table.cell(noise, run("noise", "tt", 2, [f"noise tt gain=2.0: total_uv={value}"]), 2, True) == (f"{value:.4g}", "measured")


def test_offset_is_referred_to_the_input():
    # a held offset of -4 mV is 1 mV at the input at gain 4, and 2 mV at gain 2
    offset = figure("offset_mv")
    assert modes_table.cell(offset, run("offset", "tt", 4, ["offset tt gain=4.0: offset_mv=-4"]), 4, True) == ("1", "met")
    assert modes_table.cell(offset, run("offset", "tt", 2, ["offset tt gain=2.0: offset_mv=-8"]), 2, True) == ("**4** (missed)", "missed")


def test_a_run_without_figures_is_not_run_with_its_reason():
    transfer = figure("error_mv")
    crashed = run("transfer", "ss_cold", 4, ["transfer ss_cold gain=4.0: failed"], code=2)
    assert modes_table.cell(transfer, crashed, 4, True) == ("**not run** (signoff exit code 2)", "not run")
    silent = run("transfer", "ss_cold", 4, ["row function, not measured at ss_cold gain=4.0"], code=1)
    assert modes_table.cell(transfer, silent, 4, True) == ("**not run** (signoff printed no figures)", "not run")
    other = run("transfer", "ss_cold", 4, ["transfer ss_cold gain=4.0: offset_mean_mv=0.1"], code=1)
    assert modes_table.cell(transfer, other, 4, True) == ("**not run** (no error_mv printed)", "not run")
    assert modes_table.cell(transfer, None, 4, False)[1] == "not run"


def test_status_names_the_corners_missed_and_not_run():
    noise = figure("total_uv")
    verdicts = {"tt": "measured", "ss_cold": "not run", "ss_hot": "missed", "ff_hot": "met"}
    assert modes_table.status(verdicts, noise) == "**missed** at ss_hot; **not run** at ss_cold"
    assert modes_table.status({"tt": "measured", "ss_cold": "measured", "ss_hot": "met", "ff_hot": "met"}, noise) == "met"


def test_collects_finished_runs_and_refuses_a_log_without_its_exit_code(tmp_path):
    folder = tmp_path / "gain4" / "stability.ss_hot"
    folder.mkdir(parents=True)
    lines = ["signoff sim signoff/hoksa.toml stability --corner ss_hot --at gain=4", "stability ss_hot gain=4.0: pm_hold_deg=85.5",
             "exit code 0 after 19 s"]
    (folder / modes_table.LOG).write_text("\n".join(lines) + "\n")
    runs = modes_table.collect(tmp_path)
    assert list(runs) == [(4, "stability", "ss_hot")]
    assert runs[4, "stability", "ss_hot"]["code"] == 0 and runs[4, "stability", "ss_hot"]["seconds"] == 19
    assert modes_table.figures_of(runs[4, "stability", "ss_hot"]) == {"pm_hold_deg": 85.5}
    (folder / modes_table.LOG).write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="no exit code"):
        modes_table.collect(tmp_path)


def test_stretch_miss_gates_nothing():
    stretch = next(item for item in modes_table.FIGURES if item.name == "psrr_730k_db")
    verdicts = {"tt": "missed", "ss_cold": "met", "ss_hot": "met", "ff_hot": "met"}
    assert modes_table.status(verdicts, stretch) == "missed (stretch) at tt"
