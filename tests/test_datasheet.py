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
    assert len(ports) == 14
    assert all(about is not None for _, about in table)
    described = dict(table)
    for pin in ("GAIN0", "GAIN1"):
        assert described[pin].direction == "digital in"
        assert "asynchronous to CLK" in described[pin].level
        assert "11" in described[pin].function
    assert "0.7 to 0.9 V at gain 4" in described["VIN"].level
    assert "VCM + G (VIN - VCM)" in described["OUT"].function
    assert "gain change" in described["READY"].function


def test_port_without_description_fails():
    ports = datasheet.read_ports(CASES / "datasheet_top_extra_port.spice", "hoksa")
    assert ports[-1] == "TRIM"
    with pytest.raises(datasheet.DatasheetError, match="TRIM"):
        datasheet.check_ports(ports)


def test_description_without_port_fails():
    ports = datasheet.read_ports(CASES / "datasheet_top_no_sequencer.spice", "hoksa")
    with pytest.raises(datasheet.DatasheetError, match="RST_N, GAIN0, GAIN1, READY"):
        datasheet.check_ports(ports)


@pytest.mark.parametrize("allowed", [(), ("sequencer",), ("gain",), ("sequencer", "gain")])
def test_top_without_gain0_fails(allowed):
    """A top with GAIN1 but no GAIN0 is refused, whatever a draft allows missing."""
    ports = datasheet.read_ports(CASES / "datasheet_top_no_gain0.spice", "hoksa")
    assert "GAIN1" in ports and "GAIN0" not in ports
    with pytest.raises(datasheet.DatasheetError, match="PORTS describes GAIN0, which"):
        datasheet.check_ports(ports, allowed)


def test_top_before_the_gain_pins_is_a_draft():
    ports = datasheet.read_ports(CASES / "datasheet_top_no_gain.spice", "hoksa")
    with pytest.raises(datasheet.DatasheetError, match="GAIN0, GAIN1.*--allow-missing gain"):
        datasheet.check_ports(ports)
    table = dict(datasheet.check_ports(ports, ("gain",)))
    assert table["GAIN0"] is None and table["GAIN1"] is None
    assert table["READY"].direction == "digital out"


def test_sequencer_ports_allowed_missing_are_listed():
    ports = datasheet.read_ports(CASES / "datasheet_top_no_sequencer.spice", "hoksa")
    with pytest.raises(datasheet.DatasheetError, match="GAIN0, GAIN1"):
        datasheet.check_ports(ports, ("sequencer",))
    table = dict(datasheet.check_ports(ports, ("sequencer", "gain")))
    assert table["RST_N"] is None and table["READY"] is None and table["GAIN0"] is None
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


# Rows at gain 4: their gain named beside every figure, and never taken for gain 1

GAIN_ROWS = {row.name: row for row in (
    datasheet.Row("gain_error", "gain", "gain.error_pct", high=0.15, unit="%"),
    datasheet.Row("gain4_function", "gain", "gain.function_mv", high=2, unit="mV", at={"gain": 4}),
    datasheet.Row("gain4_error", "gain", "gain.error_pct", high=0.15, unit="%", at={"gain": 4}),
    datasheet.Row("clk_gap_fast_cold", "clkgen", "clkgen.gap_ns", low=2, unit="ns", at={"temp": -40}),
)}
GAIN_DECK = {1: ".param gain=1\n", 4: ".param gain=4\n* the deck's own default\n.param gain=1\n.param gain=4\n"}


def gain_run(tmp_path, decks=None, rows=GAIN_ROWS, values="datasheet_values_gain4.csv"):
    """A run of the gain bench at gain 1 and 4 (and the clock generator at -40 C), each folder with
    the deck that signoff wrote: decks = {folder: text}."""
    spec = tmp_path / "build" / "signoff" / "hoksa" / "spec"
    decks = decks or {"gain/tt": GAIN_DECK[1], "gain/ss_hot": GAIN_DECK[1], "gain/ss_hot_gain_4": GAIN_DECK[4],
                      "gain/tt_gain_4": GAIN_DECK[4], "clkgen/ff_hot_temp_-40": "clkgen\n"}
    for name, text in decks.items():
        (spec / name).mkdir(parents=True)
        (spec / name / "run.sp").write_text(text)
        (spec / name / "cells.spice").write_text("* hoksa_ota, extracted by Magic\n")
    config = datasheet.Config("hoksa", "models", CORNERS, list(rows.values()),
                              {"gain": {"name": "gain", "deck": "benches/gain.sp"}, "clkgen": {"name": "clkgen"}}, [])
    items = [{"name": name, "status": "pass"} for name in rows]
    run = datasheet.Run(tmp_path, (), configs={"hoksa": config},
                        reports={"hoksa": {"verdict": "PASS", "checks": {"spec": {"items": items, "notes": []}}}})
    run.values = {"hoksa": datasheet.read_values(CASES / values, rows, CORNERS)}
    return run


def result_line(lines, row):
    found = [line for line in lines if line.startswith(f"| {row} ")]
    assert len(found) == 1, lines
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_values_at_gain_4_read_with_their_gain():
    values = datasheet.read_values(CASES / "datasheet_values_gain4.csv", GAIN_ROWS, CORNERS)
    assert [(value.row, value.corner, datasheet.value_gain(value)) for value in values[:4]] == [
        ("gain_error", "tt", None), ("gain_error", "ss_hot", None), ("gain4_function", "ss_hot", 4), ("gain4_error", "tt", 4)]
    assert datasheet.other_changes(values[-1]) == "temp=-40"
    assert datasheet.value_gain(values[-1]) is None


def test_gain_4_row_shown_with_its_gain(tmp_path):
    lines = datasheet.results_section(gain_run(tmp_path), "hoksa")
    assert lines[2] == "| row | gain | limit | unit | tt | ss_cold | ss_hot | ff_hot | status | view |"
    assert result_line(lines, "gain4_function") == ["gain4_function", "4", "<= 2", "mV", "-", "-", "0.4312", "-", "met",
                                                    "hoksa_ota extracted"]
    assert result_line(lines, "gain4_error")[1:8] == ["4", "<= 0.15", "%", "0.0665", "-", "0.1184", "-"]
    # the gain-1 row keeps its own figures, and the condition other than the gain stays in the label
    assert result_line(lines, "gain_error")[1:8] == ["1", "<= 0.15", "%", "0.0665", "-", "0.05", "-"]
    assert result_line(lines, "clk_gap_fast_cold at temp=-40")[1] == "-"


def test_gain_4_figure_from_a_gain_1_deck_refused(tmp_path):
    run = gain_run(tmp_path, {"gain/tt": GAIN_DECK[1], "gain/ss_hot": GAIN_DECK[1], "gain/ss_hot_gain_4": GAIN_DECK[1],
                              "gain/tt_gain_4": GAIN_DECK[4], "clkgen/ff_hot_temp_-40": "clkgen\n"})
    with pytest.raises(datasheet.DatasheetError, match="gain4_function: values.csv names gain 4, but its runs' decks apply 1"):
        datasheet.results_section(run, "hoksa")


def test_gain_1_figure_from_a_gain_4_deck_refused(tmp_path):
    run = gain_run(tmp_path, {"gain/tt": GAIN_DECK[1], "gain/ss_hot": GAIN_DECK[4], "gain/ss_hot_gain_4": GAIN_DECK[4],
                              "gain/tt_gain_4": GAIN_DECK[4], "clkgen/ff_hot_temp_-40": "clkgen\n"})
    with pytest.raises(datasheet.DatasheetError, match="gain_error: values.csv names no gain, but its runs' decks apply gain 4"):
        datasheet.results_section(run, "hoksa")


def test_gain_4_line_for_a_row_without_a_gain_refused(tmp_path):
    rows = dict(GAIN_ROWS)
    rows["gain4_function"] = datasheet.Row("gain4_function", "gain", "gain.function_mv", high=2, unit="mV")
    with pytest.raises(datasheet.DatasheetError, match="gain4_function sets no gain, but values.csv has it at 'ss_hot gain=4'"):
        datasheet.results_section(gain_run(tmp_path, rows=rows), "hoksa")


def test_gain_1_line_for_a_row_at_gain_4_refused(tmp_path):
    rows = dict(GAIN_ROWS)
    rows["gain_error"] = datasheet.Row("gain_error", "gain", "gain.error_pct", high=0.15, unit="%", at={"gain": 4})
    with pytest.raises(datasheet.DatasheetError, match="gain_error runs at gain 4, but values.csv has it at 'tt'"):
        datasheet.results_section(gain_run(tmp_path, rows=rows), "hoksa")


@pytest.mark.parametrize("text, gain", [
    (".param gain=4.0\n.param gain=1\n.param gain=4.0\n", 4),
    ("* a deck\n.PARAM gain = 1\n", 1),
    (".param gsb={gain > 1.5 ? 1 : 0}\n", None),
])
def test_deck_gain(tmp_path, text, gain):
    (tmp_path / "run.sp").write_text(text)
    assert datasheet.deck_gain(tmp_path) == gain


@pytest.mark.parametrize("text, words", [
    (".param gain=4\n.param gain=1\n", "4 first and 1 last"),
    (".param gain=3\n", "gain 3 is not one of 1, 2, 4"),
    (".param gain=x\n", "not a number"),
])
def test_deck_gain_refused(tmp_path, text, words):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.deck_gain(tmp_path)


def test_model_folder_gain_from_its_decks(tmp_path):
    """A command bench's folder has no run.sp: the decks that it wrote tell its gain."""
    (tmp_path / "model_blocks.sp").write_text("blocks\n")
    (tmp_path / "model_settle.sp").write_text(".param gain=1\n")
    assert datasheet.deck_gain(tmp_path) == 1
    (tmp_path / "model_other.sp").write_text(".param gain=4\n")
    with pytest.raises(datasheet.DatasheetError, match=r"apply gains \[1, 4\]"):
        datasheet.deck_gain(tmp_path)


# The gain table

def array_root(tmp_path, drop=None):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "hoksa_sc.spice").read_text()
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop + " "))
    (tmp_path / "cells" / "hoksa_sc.spice").write_text(text)
    return tmp_path


def test_gain_units_counted_in_the_array():
    units, feedback = datasheet.gain_units(ROOT / "cells" / "hoksa_sc.spice")
    assert feedback == 4
    assert units == {1: (("A",), 4), 2: (("A", "B"), 8), 4: (("A", "B", "C"), 16)}


def test_gain_units_refuse_a_missing_unit(tmp_path):
    root = array_root(tmp_path, drop="xcsc8")
    with pytest.raises(datasheet.DatasheetError, match="A \\+ B \\+ C hold 15 units against C_F's 4, not gain 4"):
        datasheet.gain_units(root / "cells" / "hoksa_sc.spice")


def test_gain_table_marks_plan_values(tmp_path):
    root = array_root(tmp_path)
    config = datasheet.Config("hoksa", "models", CORNERS, [], {}, [])
    run = datasheet.Run(root, ("model",), configs={"hoksa": config})
    lines = datasheet.gain_table(run)
    assert "| 00 | 1 | A: 4 | 0.4 to 1.2 V | 0.47 (plan value: no run of this sign-off prints it) |" in lines
    assert "| 10 | 4 | A + B + C: 16 | 0.7 to 0.9 V | 0.195 (plan value: no run of this sign-off prints it) |" in lines
    assert lines[-2].startswith("| 11 | invalid: the last valid gain kept, READY low")
    # the model bench's beta at gain 1 replaces the plan's there alone
    model_logs(root, {"tt": "beta = 0.467025\n", "ss_cold": "beta = 0.4702\n"})
    lines = datasheet.gain_table(datasheet.Run(root, (), configs={"hoksa": config}))
    assert "| 00 | 1 | A: 4 | 0.4 to 1.2 V | 0.467 (tt) to 0.470 (ss_cold), model bench |" in lines
    assert "| 01 | 2 | A + B: 8 | 0.6 to 1.0 V | 0.32 (plan value: no run of this sign-off prints it) |" in lines


def test_gain_section_refuses_a_top_without_gain_pins(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "hoksa.spice").write_text((CASES / "datasheet_top_no_gain.spice").read_text())
    with pytest.raises(datasheet.DatasheetError, match="no GAIN0 and GAIN1 \\(--allow-missing gain"):
        datasheet.gain_section(datasheet.Run(tmp_path, ()), "run")
    assert datasheet.gain_section(datasheet.Run(tmp_path, ("gain",)), "run")[0].startswith("Not in this run")


# The modes bench

MODES_ROWS = {row.name: row for row in (
    datasheet.Row("modes_before_change", "modes", "modes.before_change_mv", high=0.4, unit="mV"),
    datasheet.Row("modes_wrong_gain", "modes", "modes.wrong_gain_samples", high=0),
    datasheet.Row("modes_after_change", "modes", "modes.after_change_mv", high=2, unit="mV"),
    datasheet.Row("modes_ready_holdoff", "modes", "modes.ready_holdoff_cycles", stretch=True),
)}
MODES_LOG = ("post_modes: gain 1 to gain 2 at 6.9310 us, synchronised at 8.1510 us\n"
             "changes = 5\nbefore_change_mv = 5.54931534e-06\nafter_change_mv = {after}\n"
             "wrong_gain_samples = 0\nready_holdoff_cycles = 2\n")


def modes_run(tmp_path, logs, allowed=(), values=None):
    for corner, text in logs.items():
        folder = tmp_path / "build" / "signoff" / "hoksa" / "spec" / "modes" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "post.log").write_text(text)
        (folder / "cells.spice").write_text("* hoksa_ota, extracted by Magic\n")
    config = datasheet.Config("hoksa", "models", CORNERS, list(MODES_ROWS.values()), {"modes": {"name": "modes"}}, [])
    run = datasheet.Run(tmp_path, tuple(allowed), configs={"hoksa": config}, pending=[("hoksa:spec:modes_after_change", "being built")])
    run.values = {"hoksa": values or []}
    return run


def test_modes_figures_rendered(tmp_path):
    run = modes_run(tmp_path, {"ss_cold": MODES_LOG.format(after=0.196635885), "ff_hot": MODES_LOG.format(after=2.5)},
                    values=[datasheet.Value("modes_after_change", "ff_hot", "ff_hot", "", 2.5)])
    lines = datasheet.modes_section(run, "run")
    assert "| figure | what it is | limit | unit | ss_cold | ff_hot |" in lines
    assert result_line(lines, "modes.after_change_mv")[2:] == ["<= 2", "mV", "0.1966", "**2.5**"]
    assert result_line(lines, "modes.ready_holdoff_cycles")[2:] == ["none", "", "2", "2"]
    assert result_line(lines, "modes.changes")[2:] == ["-", "", "5", "5"]


@pytest.mark.parametrize("line", ["after_change_mv = 0.19x6", "after_change_mv = nan", "after_change_mv ="])
def test_modes_garbled_figure_refused(tmp_path, line):
    run = modes_run(tmp_path, {"ss_cold": MODES_LOG.format(after=0.2), "ff_hot": MODES_LOG.format(after=0.2).replace(
        "after_change_mv = 0.2", line)})
    with pytest.raises(datasheet.DatasheetError, match="ff_hot/post.log:4: unparsed figure line"):
        datasheet.modes_section(run, "run")


def test_modes_figure_missing_refused(tmp_path):
    run = modes_run(tmp_path, {"ss_cold": MODES_LOG.format(after=0.2).replace("wrong_gain_samples = 0\n", "")})
    with pytest.raises(datasheet.DatasheetError, match="ss_cold/post.log: no figure wrong_gain_samples"):
        datasheet.modes_section(run, "run")


def test_modes_figure_against_values_refused(tmp_path):
    run = modes_run(tmp_path, {"ss_cold": MODES_LOG.format(after=0.2)},
                    values=[datasheet.Value("modes_after_change", "ss_cold", "ss_cold", "", 0.3)])
    with pytest.raises(datasheet.DatasheetError, match="after_change_mv 0.2 against values.csv's modes_after_change 0.3"):
        datasheet.modes_section(run, "run")


def test_modes_absent_fails_unless_allowed(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no modes bench in this run \\(--allow-missing modes"):
        datasheet.modes_section(modes_run(tmp_path, {}), "run")
    assert datasheet.modes_section(modes_run(tmp_path, {}, ("modes",)), "run")[0] == "Not in this run: being built."


def test_modes_doc_needed_unless_allowed(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="doc/modes.md: no such file"):
        datasheet.modes_doc_section(datasheet.Run(tmp_path, ()))
    assert "make modes" in datasheet.modes_doc_section(datasheet.Run(tmp_path, ("modes",)))[0]
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "modes.md").write_text("# HOKSA at gains 2 and 4\n\nRun of commit 2a35abc on 2026-12-26: "
                                               "`signoff sim ...`, one bench, corner and gain a run, 80 of 80 runs finished "
                                               "when this file was written.\n")
    text = datasheet.modes_doc_section(datasheet.Run(tmp_path, ()))[0]
    assert "commit 2a35abc, 2026-12-26, 80 of 80 runs finished" in text and "aperture delay and the droop" in text
    # a note after the commit, as make modes writes when some benches ran at another commit
    (tmp_path / "doc" / "modes.md").write_text("Run of commit fd9a22f (the noise and stability benches: fe47745) on "
                                               "2026-12-26: one bench, corner and gain a run, 80 of 80 runs finished\n")
    assert "commit fd9a22f, 2026-12-26, 80 of 80" in datasheet.modes_doc_section(datasheet.Run(tmp_path, ()))[0]
    (tmp_path / "doc" / "modes.md").write_text("# HOKSA at gains 2 and 4\n")
    with pytest.raises(datasheet.DatasheetError, match="no line 'Run of commit"):
        datasheet.modes_doc_section(datasheet.Run(tmp_path, ()))


def test_gain_section_whole(tmp_path):
    """The gain section from a run with its rows: the table, the rows at gain 4, a change as the
    sequencer and the clock generator make it, the modes bench and the pointer to doc/modes.md."""
    rows = {row.name: row for row in (
        datasheet.Row("seq_gain_ready_edges", "seq", "seq.gain_ready_edges", low=2, high=2),
        datasheet.Row("seq_gain_apply_edges", "seq", "seq.gain_apply_edges", low=3, high=3),
        datasheet.Row("seq_gain_ready_holds", "seq", "seq.gain_ready_holds", low=2, high=2),
        datasheet.Row("seq_gain_ready_lag", "seq", "seq.ready_gain_lag_ns", unit="ns", stretch=True),
        datasheet.Row("clk_select_after_p2", "clkgen", "clkgen.select_after_p2_ns", low=0, unit="ns"),
        datasheet.Row("clk_select_glitch", "clkgen", "clkgen.select_glitch_pct", high=10, unit="%"),
        datasheet.Row("gain4_function", "gain", "gain.function_mv", high=2, unit="mV", at={"gain": 4}),
        *MODES_ROWS.values(),
    )}
    figures = {"seq_gain_ready_edges": 2, "seq_gain_apply_edges": 3, "seq_gain_ready_holds": 2, "seq_gain_ready_lag": 0.41,
               "clk_select_after_p2": 6.6, "clk_select_glitch": 0.02}
    values = [datasheet.Value(row, corner, corner, "", value) for row, value in figures.items() for corner in ("tt", "ff_hot")]
    values += [datasheet.Value("seq_gain_apply_edges", "ss_cold", "ss_cold", "", 4),
               datasheet.Value("gain4_function", "ss_hot gain=4", "ss_hot", "gain=4", 0.43),
               datasheet.Value("modes_after_change", "ss_cold", "ss_cold", "", 0.2)]
    spec = tmp_path / "build" / "signoff" / "hoksa" / "spec"
    for value in values:
        folder = spec / rows[value.row].bench / datasheet.folder_name(value.where)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text("* hoksa_ota, extracted by Magic\n")
    run = modes_run(tmp_path, {"ss_cold": MODES_LOG.format(after=0.2)}, allowed=("model",), values=values)
    run.configs["hoksa"].rows = list(rows.values())
    array_root(tmp_path)
    (tmp_path / "cells" / "hoksa.spice").write_text((CASES / "datasheet_top.spice").read_text())
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "modes.md").write_text("Run of commit 2a35abc on 2026-12-26: one bench, corner and gain a run, "
                                               "79 of 80 runs finished when this file was written.\n")
    lines = datasheet.gain_section(run, "run")
    text = "\n".join(lines)
    assert "| 01 | 2 | A + B: 8 | 0.6 to 1.0 V | 0.32 (plan value: no run of this sign-off prints it) |" in lines
    assert "Rows run at gain 4 in this run (4 in the Results' gain column): gain4_function (ss_hot)." in lines
    assert "READY falls at the second rising edge after the pins change" in text
    assert "the new gain applies at the third (tt, ff_hot) or fourth (ss_cold), at the start" in text
    assert "6.6 ns at tt, 6.6 ns at ff_hot after the later of P2's and HOLD's fall" in text
    assert "0.41 ns at tt, 0.41 ns at ff_hot after HOLD's fall" in text
    assert "| modes.after_change_mv |" in text
    assert "commit 2a35abc, 2026-12-26, 79 of 80 runs finished" in text
    # a gain-1 figure of the same rows is never taken for gain 4
    run.values["hoksa"] = [value for value in values if value.row != "gain4_function"]
    with pytest.raises(datasheet.DatasheetError, match="no row at gain 4"):
        datasheet.gain_section(run, "run")
