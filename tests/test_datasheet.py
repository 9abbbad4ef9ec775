"""Datasheet generator: the pin table, the run's table of figures and missing parts."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CORNERS = {name: {"name": name} for name in ("tt", "ss_cold", "ss_hot", "ff_hot")}
ROWS = {row.name: row for row in (
    datasheet.Row("function", "transfer", "transfer.error_mv", high=2, unit="mV"),
    datasheet.Row("offset", "offset", "offset.offset_mv", high=3, unit="mV", samples=30, statistic="sigma"),
    datasheet.Row("gain_mismatch", "gain", "gain.error_pct", high=0.15, unit="%", samples=30),
    datasheet.Row("clk_gap_fast_cold", "clkgen", "clkgen.gap_ns", low=2, unit="ns"),
)}


def test_ports_all_described():
    ports = datasheet.read_ports(CASES / "datasheet_top.spice", "hoksa")
    table = datasheet.check_ports(ports)
    assert [port for port, _ in table] == ports
    assert len(ports) == 12
    assert all(about is not None for _, about in table)


def test_port_without_description_fails():
    ports = datasheet.read_ports(CASES / "datasheet_top_extra_port.spice", "hoksa")
    assert ports[-1] == "TRIM"
    with pytest.raises(datasheet.DatasheetError, match="TRIM"):
        datasheet.check_ports(ports)


def test_description_without_port_fails():
    ports = datasheet.read_ports(CASES / "datasheet_top_no_sequencer.spice", "hoksa")
    with pytest.raises(datasheet.DatasheetError, match="RST_N, READY"):
        datasheet.check_ports(ports)


def test_sequencer_ports_allowed_missing_are_listed():
    ports = datasheet.read_ports(CASES / "datasheet_top_no_sequencer.spice", "hoksa")
    table = dict(datasheet.check_ports(ports, ("sequencer",)))
    assert table["RST_N"] is None and table["READY"] is None
    assert table["OUT"].direction == "analog out"


def test_no_subckt_fails():
    with pytest.raises(datasheet.DatasheetError, match="no .subckt hoksa_top"):
        datasheet.read_ports(CASES / "datasheet_top.spice", "hoksa_top")


def test_values_read():
    values = datasheet.read_values(CASES / "datasheet_values_good.csv", ROWS, CORNERS)
    assert [(value.row, value.corner, value.changes) for value in values] == [
        ("function", "tt", ""), ("function", "ff_hot", ""), ("offset", "tt", ""),
        ("gain_mismatch", "tt", ""), ("clk_gap_fast_cold", "ff_hot", "temp=-40")]
    assert values[1].value == pytest.approx(0.237383462)


@pytest.mark.parametrize("case, words", [
    ("datasheet_values_garbled.csv", "not a number"),
    ("datasheet_values_short.csv", "3 fields"),
    ("datasheet_values_unknown_corner.csv", "names no corner"),
    ("datasheet_values_bad_header.csv", "header"),
    ("datasheet_values_absent.csv", "no such file"),
])
def test_values_rejected(case, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_values(CASES / case, ROWS, CORNERS)


def test_unit_mismatch_rejected():
    rows = dict(ROWS)
    rows["function"] = datasheet.Row("function", "transfer", "transfer.error_mv", high=2, unit="uV")
    with pytest.raises(datasheet.DatasheetError, match="unit"):
        datasheet.read_values(CASES / "datasheet_values_good.csv", rows, CORNERS)


def test_missing_run_folder_rejected(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="build/signoff/hoksa: no such folder"):
        datasheet.load_run(tmp_path, ())


def test_missing_sample_folders_rejected(tmp_path):
    values = datasheet.read_values(CASES / "datasheet_values_good.csv", ROWS, CORNERS)
    offset = [value for value in values if value.row == "offset"][0]
    for k in range(1, 30):
        (tmp_path / "offset" / f"tt_sample_{k}").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="tt_sample_30: no such folder"):
        datasheet.run_folders(tmp_path, "offset", offset)
    (tmp_path / "offset" / "tt_sample_30").mkdir()
    assert len(datasheet.run_folders(tmp_path, "offset", offset)) == 30


def model_run(tmp_path, allowed):
    config = datasheet.Config("hoksa", "models", CORNERS, list(ROWS.values()), {}, [])
    run = datasheet.Run(tmp_path, tuple(allowed), configs={"hoksa": config},
                        pending=[("hoksa:spec:model", "not built yet")])
    return run


def test_model_absent_fails_unless_allowed(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="--allow-missing model"):
        datasheet.model_section(model_run(tmp_path, ()))
    assert datasheet.model_section(model_run(tmp_path, ("model",)))[0] == "Not in this run: not built yet."


def test_model_figures_rendered_by_corner(tmp_path):
    for corner, rise in (("tt", 240.0), ("ss_hot", 310.0)):
        folder = tmp_path / "build" / "signoff" / "hoksa" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"model: running\nrise_ns = {rise}\nsettle_error_pct = 4.5\n"
                                            "gain_error_pct = 0.04\noffset_sigma_mv = 1.8\nnoise_uv = 240\n")
        (folder / "cells.spice").write_text("* hoksa_ota, extracted by signoff\n")
    run = model_run(tmp_path, ())
    run.values = {"hoksa": [datasheet.Value("gain_error", "tt", "tt", "", 0.03),
                            datasheet.Value("offset", "tt, sigma of 30 samples", "tt", "", 1.7),
                            datasheet.Value("offset_hot", "ss_hot, sigma of 30 samples", "ss_hot", "", 1.75),
                            datasheet.Value("noise", "ss_hot", "ss_hot", "", 236.0),
                            datasheet.Value("noise_every_corner", "tt", "tt", "", 225.0)]}
    lines = datasheet.model_section(run)
    assert lines[0].endswith("View: model; transistors: hoksa_ota extracted.")
    assert "| figure | tt | ss_hot |" in lines
    assert "| model.rise_ns | 240 | 310 |" in lines
    assert "| model.settle_error_pct | 4.5 | 4.5 |" in lines
    # the model beside the transistor benches' rows, a dash where a row does not run
    assert "| gain error | % | 0.04 / 0.03 | 0.04 / - |" in lines, lines
    assert "| offset sigma | mV | 1.8 / 1.7 | 1.8 / 1.75 |" in lines
    assert "| noise | uV rms | 240 / 225 | 240 / 236 |" in lines


def test_model_log_without_figures_fails(tmp_path):
    folder = tmp_path / "build" / "signoff" / "hoksa" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model: simulation failed\n")
    with pytest.raises(datasheet.DatasheetError, match="no figure printed"):
        datasheet.model_section(model_run(tmp_path, ()))


def model_logs(tmp_path, logs):
    for corner, text in logs.items():
        folder = tmp_path / "build" / "signoff" / "hoksa" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
        (folder / "cells.spice").write_text("* hoksa_ota, extracted by signoff\n")


@pytest.mark.parametrize("line", ["model_rise_ns = 24x3.1", "model_rise_ns = nan", "model_rise_ns ="])
def test_model_garbled_figure_fails(tmp_path, line):
    good = "model_rise_ns = 240\nsettle_error_pct = 4.5\n"
    model_logs(tmp_path, {"tt": good, "ss_hot": f"settle_error_pct = 4.5\n{line}\n"})
    with pytest.raises(datasheet.DatasheetError, match="ss_hot/command.log:2: unparsed figure line"):
        datasheet.model_section(model_run(tmp_path, ()))


def test_model_figure_missing_at_a_corner_fails(tmp_path):
    model_logs(tmp_path, {"tt": "model_rise_ns = 240\nsettle_error_pct = 4.5\n", "ss_hot": "settle_error_pct = 4.5\n"})
    with pytest.raises(datasheet.DatasheetError, match="ss_hot/command.log: no figure model_rise_ns"):
        datasheet.model_section(model_run(tmp_path, ()))


def test_view_names_the_finger_netlist(tmp_path):
    """A run whose deck holds a layout script's finger netlist says so beside the extracted blocks."""
    run = datasheet.Run(tmp_path, ())
    folder = tmp_path / "stress" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* hoksa_bias, extracted by Magic\n.subckt hoksa_bias A B\n.ends\n")
    (folder / "run.sp").write_text("stress\n.subckt hoksa_ota_fingers VDD VSS\n.ends hoksa_ota_fingers\n")
    assert run.view(folder) == ("hoksa_bias extracted; hoksa_ota as its layout's finger netlist "
                                "with each finger's drawn sa and sb")
    plain = tmp_path / "settle" / "tt"
    plain.mkdir(parents=True)
    (plain / "cells.spice").write_text("* hoksa_bias, extracted by Magic\n* hoksa_ota, extracted by Magic\n")
    (plain / "run.sp").write_text("settle\nxdut a b hoksa\n")
    assert run.view(plain) == "hoksa_bias and hoksa_ota extracted"


# Rows with no limit: measured and printed, judged by nothing

def test_row_without_limit_shows_the_largest_magnitude():
    row = datasheet.Row("aperture_delay", "aperture", "aperture.aperture_delay_ns", unit="ns", stretch=True)
    assert row.limit == ""
    assert row.worse([-4.2, -26.5, 3.0]) == -26.5
    assert row.worse([26.5, -4.2]) == 26.5
    assert not row.outside(-1e3)


def spec_note_run(tmp_path, note, row):
    config = datasheet.Config("hoksa", "models", CORNERS, [row], {}, [])
    return datasheet.Run(tmp_path, (), configs={"hoksa": config},
                         reports={"hoksa": {"checks": {"spec": {"notes": [note], "items": []}}}}), config


def test_measured_stretch_row_has_no_verdict(tmp_path):
    row = datasheet.Row("droop", "droop", "droop.droop_uv_us", unit="uV/us", stretch=True)
    run, config = spec_note_run(tmp_path, "stretch row droop, measured on the schematic: 25.13 uV/us at ff_hot", row)
    assert datasheet.status_of(run, config, row) == ("measured (stretch, no limit)", None, "")


def test_measured_row_with_a_limit_fails(tmp_path):
    row = datasheet.Row("droop", "droop", "droop.droop_uv_us", high=30, unit="uV/us", stretch=True)
    run, config = spec_note_run(tmp_path, "stretch row droop, measured on the schematic: 25.13 uV/us at ff_hot", row)
    with pytest.raises(datasheet.DatasheetError, match="has a limit"):
        datasheet.status_of(run, config, row)


def test_spread_names_the_corners():
    figures = {"tt": -5.11, "ss_cold": -26.47, "ss_hot": -12.61, "ff_hot": -4.2}
    assert datasheet.spread(figures, "ns") == "-26.5 ns (ss_cold) to -4.2 ns (ff_hot)"
    assert datasheet.each({"ss_hot": 21.24, "ff_hot": 16.41}, "us") == "21.2 us at ss_hot, 16.4 us at ff_hot"


def test_corner_figures_refuse_a_row_without_figures(tmp_path):
    row = datasheet.Row("droop", "droop", "droop.droop_uv_us", unit="uV/us", stretch=True)
    run, _ = spec_note_run(tmp_path, "", row)
    run.values = {"hoksa": []}
    with pytest.raises(datasheet.DatasheetError, match="row droop has no figure"):
        datasheet.corner_figures(run, "droop")
    with pytest.raises(datasheet.DatasheetError, match="no row aperture_delay"):
        datasheet.corner_figures(run, "aperture_delay")
