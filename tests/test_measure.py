"""Held-sample measures against known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VDD = 1.8
VCM = 0.8
PERIOD = 1e-6
STAIRCASE = [0.4, 1.2, 0.8, 0.6, 1.0]


def ramp(t, when, rise_time, low, high):
    """A linear edge from low to high centred on when."""
    return low + (high - low) * np.clip((t - when) / rise_time + 0.5, 0, 1)


def time_grid(edges, stop, step=5e-9, fine=0.25e-9):
    """A coarse grid made fine around each edge, as a transient's time step would be."""
    around = np.arange(-6e-9, 6e-9, fine)
    points = [np.arange(0, stop, step), [stop]] + [edge + around for edge in edges]
    grid = np.unique(np.concatenate(points))
    return grid[(grid >= 0) & (grid <= stop)]


def waveform(holds, inputs, held, stop, step=5e-9, settle=None, pedestal=lambda out: 0.0):
    """CLK, HOLD, OUT, ADC and VIN of a sample-and-hold.

    holds: (CLK falls, CLK rises) of each hold phase; inputs: VIN sampled by each;
    held: OUT's final value in each; settle(k, t) replaces OUT's settling in hold k.
    HOLD rises 20 ns into the hold and falls 5 ns after CLK rises; OUT resets 3 ns later;
    the ADC capacitor is precharged to the opposite full scale from 150 ns after CLK rises.
    """
    edges = [edge for hold in holds for edge in (hold[0], hold[1], hold[0] + 20e-9, hold[1] + 5e-9, hold[1] + 8e-9)]
    t = time_grid(edges, stop, step)
    clk = np.full_like(t, VDD)
    hold_pin = np.zeros_like(t)
    out = np.full_like(t, VCM)
    adc = np.full_like(t, 0.4)
    vin = np.full_like(t, inputs[0])
    for k, ((fall, rise), level, final) in enumerate(zip(holds, inputs, held)):
        phase = (t >= fall - 1e-9) & (t < rise + 1e-9)
        clk[phase] = np.maximum(ramp(t[phase], fall, 2e-9, VDD, 0), ramp(t[phase], rise, 2e-9, 0, VDD))
        up = (t >= fall + 19.5e-9) & (t < rise + 5.5e-9)
        hold_pin[up] = np.minimum(ramp(t[up], fall + 20e-9, 1e-9, 0, VDD), ramp(t[up], rise + 5e-9, 1e-9, VDD, 0))

        # Step VIN after the sampling instant
        if k + 1 < len(inputs):
            later = t >= fall + 200e-9
            vin[later] = ramp(t[later], fall + 200e-9, 10e-9, level, inputs[k + 1])
        during = (t >= fall) & (t < rise + 8e-9)
        if settle is None:
            out[during] = final + (VCM - final) * np.exp(-(t[during] - fall) / 20e-9)
        else:
            out[during] = settle(k, t[during])
        opposite = 0.4 if final > VCM else 1.2
        adc[(t >= fall) & (t < fall + 20e-9)] = opposite
        tracking = (t >= fall + 20e-9) & (t <= rise + 5e-9)
        adc[tracking] = out[tracking]
        held_value = np.interp(rise + 5e-9, t, out)
        after = (t > rise + 5e-9) & (t < rise + 150e-9)
        adc[after] = held_value + pedestal(held_value)
        adc[t >= rise + 150e-9] = 0.4 if k + 1 < len(held) and held[k + 1] > VCM else 1.2
    return {"time": t, "clk": clk, "hold": hold_pin, "out": out, "adc": adc, "vin": vin}


def periodic_holds(count, first=0.5e-6):
    return [(first + k * PERIOD, first + k * PERIOD + PERIOD / 2) for k in range(count)]


def write(path, data, names=("clk", "hold", "out", "adc", "vin")):
    """Write data as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    header = " time           " + "".join(f" v({name})" + " " * (14 - len(name)) for name in names)
    table = np.column_stack([data["time"]] + [data[name] for name in names])
    np.savetxt(path, table, fmt="% .9e", header=header, comments="")
    return path


def post(script, folder, *extra, vdd=VDD):
    """Run a post script as signoff does; (exit status, figures, stderr)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *extra], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr


def staircase_file(folder, name, inputs, gain=1.0, offset=0.0, pedestal=lambda out: 0.0, bow=None, extra_cycles=1):
    """A run of len(inputs) complete holds, then extra_cycles more of which the run cuts the last short."""
    held = [VCM + offset + gain * (level - VCM) for level in inputs]
    if bow is not None:
        held = [value + bow(level) for value, level in zip(held, inputs)]
    holds = periodic_holds(len(inputs) + extra_cycles)
    inputs = list(inputs) + [inputs[-1]] * extra_cycles
    held = held + [held[-1]] * extra_cycles
    stop = holds[-1][0] + 100e-9
    return write(folder / name, waveform(holds, inputs, held, stop, pedestal=pedestal))


# Crossings

def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.25, 3.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.75])
    assert measure.crossings(t, v, 0.5, "both") == pytest.approx([0.25, 2.75, 3.5])


def test_wrdata_header_as_ngspice_writes_it():
    data = measure.read_wrdata(CASES / "measure_ngspice45.dat")
    assert set(measure.SIGNALS) <= set(data)
    assert data["time"][1] == pytest.approx(1e-11)
    assert data["vin"][0] == pytest.approx(0.8)


# Held samples

def test_held_samples_take_vin_at_clk_fall_and_drop_cut_holds(tmp_path):
    path = staircase_file(tmp_path, "transfer.dat", STAIRCASE)
    samples = measure.held_samples(measure.read_wrdata(path), VDD)
    assert len(samples.adc) == len(STAIRCASE)
    assert samples.vin[:5] == pytest.approx(STAIRCASE, abs=1e-9)
    assert samples.start[:2] == pytest.approx([0.5e-6, 1.5e-6], abs=1e-11)
    assert samples.hold_fall[:2] == pytest.approx([1.005e-6, 2.005e-6], abs=1e-11)


def test_held_samples_skip_idle_holds(tmp_path):
    # Clock generator disabled through the first hold phase: HOLD stays low
    data = measure.read_wrdata(staircase_file(tmp_path, "transfer.dat", STAIRCASE))
    data["hold"] = np.where(data["time"] < 1.2e-6, 0.0, data["hold"])
    samples = measure.held_samples(data, VDD, skip_cycles=1)
    assert samples.vin == pytest.approx(STAIRCASE[2:], abs=1e-9)


def test_transfer_known_offset(tmp_path):
    staircase_file(tmp_path, "transfer.dat", STAIRCASE, offset=1.25e-3)
    status, figures, _ = post("post_transfer.py", tmp_path)
    assert status == 0
    assert figures["error_mv"] == pytest.approx(1.25, abs=1e-3)
    assert figures["offset_mean_mv"] == pytest.approx(1.25, abs=1e-3)
    assert figures["vin_2_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["held_2_v"] == pytest.approx(1.20125, abs=1e-6)


def test_transfer_worst_first_and_last(tmp_path):
    # One sample off by -1.8 mV, the rest by +0.3 mV
    for place in (0, len(STAIRCASE) - 1):
        folder = tmp_path / f"place{place}"
        folder.mkdir()
        bad = STAIRCASE[place]
        staircase_file(folder, "transfer.dat", STAIRCASE, offset=0.3e-3,
                       bow=lambda level: -2.1e-3 if level == bad else 0.0)
        status, figures, _ = post("post_transfer.py", folder)
        assert status == 0
        assert figures["error_mv"] == pytest.approx(1.8, abs=1e-3)


def test_offset_signed(tmp_path):
    staircase_file(tmp_path, "offset.dat", [VCM] * 4, offset=-0.7e-3)
    status, figures, _ = post("post_offset.py", tmp_path, "--skip", "1")
    assert status == 0
    assert figures["offset_mv"] == pytest.approx(-0.7, abs=1e-3)


def test_offset_refuses_vin_away_from_vcm(tmp_path):
    staircase_file(tmp_path, "offset.dat", [1.0] * 3)
    status, _, error = post("post_offset.py", tmp_path)
    assert status != 0 and "VCM" in error


# Gain

GAIN_LEVELS = [0.4, 0.6, 0.8, 1.0, 1.2]


def test_gain_known_answer(tmp_path):
    staircase_file(tmp_path, "gain.dat", GAIN_LEVELS, gain=1.001, offset=0.5e-3)
    status, figures, _ = post("post_gain.py", tmp_path)
    assert status == 0
    assert figures["error_pct"] == pytest.approx(0.1, abs=0.002)
    assert figures["adc_error_pct"] == pytest.approx(0.1, abs=0.002)
    assert figures["endpoint_gain"] == pytest.approx(1.001, abs=2e-5)


def test_gain_pedestal_and_switch_gain(tmp_path):
    # ADC switch: -0.3 mV plus 0.05 % of the held level about VCM
    staircase_file(tmp_path, "gain.dat", GAIN_LEVELS, pedestal=lambda out: -0.3e-3 + 5e-4 * (out - VCM))
    status, figures, _ = post("post_gain.py", tmp_path)
    assert status == 0
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.002)
    assert figures["adc_error_pct"] == pytest.approx(0.05, abs=0.002)
    assert figures["adc_switch_gain_pct"] == pytest.approx(0.05, abs=0.001)
    assert figures["pedestal_1_mv"] == pytest.approx(-0.3 - 0.2, abs=1e-3)
    assert figures["pedestal_5_mv"] == pytest.approx(-0.3 + 0.2, abs=1e-3)


@pytest.mark.parametrize("order", ["rising", "falling", "staircase"])
@pytest.mark.parametrize("worst", ["first", "last"])
def test_gain_worst_segment_either_order(tmp_path, order, worst):
    # Bow one end so its segment has gain 1.003 and the others 1.000
    levels = {"rising": GAIN_LEVELS, "falling": GAIN_LEVELS[::-1], "staircase": STAIRCASE}[order]
    end = 0.4 if worst == "first" else 1.2
    bow = lambda level: (0.2 * 0.003) * (-1 if end == 0.4 else 1) if level == end else 0.0
    staircase_file(tmp_path, "gain.dat", levels, bow=bow)
    status, figures, _ = post("post_gain.py", tmp_path)
    assert status == 0
    assert figures["error_pct"] == pytest.approx(0.3, abs=0.002)
    segment = 1 if worst == "first" else 4
    assert figures[f"segment_{segment}_gain"] == pytest.approx(1.003, abs=2e-5)


def test_gain_needs_distinct_levels(tmp_path):
    staircase_file(tmp_path, "gain.dat", [0.4, 0.6, 0.6, 1.0, 1.2])
    status, figures, error = post("post_gain.py", tmp_path)
    assert status != 0 and not figures and "distinct" in error


# Settling

BAND = 0.4e-3


def settle_file(folder, edge, tau, amplitude=0.73, drift=2e-3 / 1e-6):
    """Three ordinary holds, a 2.5 us stretched one whose OUT is a step of known tau on a slow drift, one more."""
    holds = periodic_holds(3) + [(3.5e-6, 6.0e-6), (6.5e-6, 7.0e-6)]
    sign = 1 if edge == "rise" else -1
    final = VCM + sign * 0.4
    start = holds[3][0]

    def settle(k, t):
        if k != 3:
            return final + (VCM - final) * np.exp(-(t - holds[k][0]) / 20e-9)
        return final + drift * (t - start) - sign * amplitude * np.exp(-(t - start) / tau)

    data = waveform(holds, [final] * 5, [final] * 5, 7.2e-6, step=0.5e-9, settle=settle)
    return write(folder / f"settle_{edge}.dat", data)


def test_settle_known_exponentials_on_their_names(tmp_path):
    settle_file(tmp_path, "rise", tau=40e-9)
    settle_file(tmp_path, "fall", tau=25e-9)
    status, figures, _ = post("post_settle.py", tmp_path)
    assert status == 0
    assert figures["rise_ns"] == pytest.approx(40 * math.log(0.73 / BAND), abs=1.0)
    assert figures["fall_ns"] == pytest.approx(25 * math.log(0.73 / BAND), abs=1.0)
    assert figures["rise_err450_mv"] == pytest.approx(-730 * math.exp(-450 / 40), abs=1e-4)
    assert figures["fall_err450_mv"] == pytest.approx(730 * math.exp(-450 / 25), abs=1e-4)


def test_settle_without_drift_reads_the_same(tmp_path):
    settle_file(tmp_path, "rise", tau=40e-9, drift=0)
    settle_file(tmp_path, "fall", tau=25e-9, drift=0)
    status, figures, _ = post("post_settle.py", tmp_path)
    assert status == 0
    assert figures["rise_ns"] == pytest.approx(40 * math.log(0.73 / BAND), abs=1.0)


def test_settle_refuses_swapped_files(tmp_path):
    settle_file(tmp_path, "rise", tau=40e-9)
    settle_file(tmp_path, "fall", tau=25e-9)
    (tmp_path / "settle_rise.dat").rename(tmp_path / "swap")
    (tmp_path / "settle_fall.dat").rename(tmp_path / "settle_rise.dat")
    (tmp_path / "swap").rename(tmp_path / "settle_fall.dat")
    status, figures, error = post("post_settle.py", tmp_path)
    assert status != 0 and not figures and "wrong way" in error


def test_settle_refuses_short_hold(tmp_path):
    holds = periodic_holds(4)
    write(tmp_path / "settle_rise.dat", waveform(holds, [1.2] * 4, [1.2] * 4, 4.2e-6))
    settle_file(tmp_path, "fall", tau=25e-9)
    status, figures, error = post("post_settle.py", tmp_path)
    assert status != 0 and not figures and "no hold of 2 us" in error


def test_settle_refuses_step_that_never_settles(tmp_path):
    settle_file(tmp_path, "rise", tau=400e-9)
    settle_file(tmp_path, "fall", tau=25e-9)
    status, figures, _ = post("post_settle.py", tmp_path)
    assert status != 0 and not figures


# Supply rejection

ENABLE_US = 2.0


def psrr_files(folder, tone_10k, tone_730k=0.0, noise=0.0, count=100):
    """Held samples of VIN = 1.0 V with tones in the held value (the run with tones), and the same
    level without them (the run without tones, which only the known-answer bench makes)."""
    holds = periodic_holds(int(ENABLE_US + 10) + count + 1)
    starts = np.array([fall for fall, _ in holds])
    level = np.full(len(starts), 1.0004)
    tone = tone_10k * np.sin(2 * np.pi * 10e3 * starts + 0.3) + tone_730k * np.cos(2 * np.pi * 730e3 * starts + 1.1)
    tone += noise * np.random.default_rng(7).standard_normal(len(starts))
    stop = holds[-1][0] + 100e-9
    inputs = [1.0] * len(holds)
    write(folder / "psrr_tone.dat", waveform(holds, inputs, list(level + tone), stop, step=20e-9))
    write(folder / "psrr_none.dat", waveform(holds, inputs, list(level), stop, step=20e-9))


def test_psrr_known_tone_by_dft_and_fit(tmp_path):
    amplitude = 0.020 * 10 ** (-50 / 20)
    psrr_files(tmp_path, amplitude, tone_730k=0.020 * 10 ** (-35 / 20))
    status, dft, _ = post("post_psrr.py", tmp_path, "--enable-us", str(ENABLE_US))
    assert status == 0 and dft["method_dft"] == 1
    status, fit, _ = post("post_psrr.py", tmp_path, "--enable-us", str(ENABLE_US), "--samples", "40")
    assert status == 0 and fit["method_dft"] == 0
    for figures in (dft, fit):
        assert figures["psrr_10k_db"] == pytest.approx(50.0, abs=0.1)
        assert figures["psrr_730k_db"] == pytest.approx(35.0, abs=0.1)
    assert dft["psrr_10k_db"] == pytest.approx(fit["psrr_10k_db"], abs=0.05)


def test_psrr_floor_reads_the_run_without_tones(tmp_path):
    # a 3 uV 10 kHz residue in the run without tones, and none in a second case
    holds = periodic_holds(int(ENABLE_US + 10) + 101)
    starts = np.array([fall for fall, _ in holds])
    for residue in (3e-6, 0.0):
        held = 1.0 + residue * np.sin(2 * np.pi * 10e3 * starts + 0.4)
        stop = holds[-1][0] + 100e-9
        write(tmp_path / "psrr_none.dat", waveform(holds, [1.0] * len(holds), list(held), stop, step=20e-9))
        for count in ("100", "50"):
            status, figures, _ = post("post_psrr.py", tmp_path, "--enable-us", str(ENABLE_US), "--samples", count, "--floor")
            assert status == 0
            assert figures["none_10k_uv"] == pytest.approx(residue * 1e6, abs=0.05)


def test_psrr_dft_agrees_with_fit_in_library():
    rate, index = 1e6, np.arange(100)
    difference = 63.2456e-6 * np.sin(2 * np.pi * 0.01 * index + 0.7) + 1e-3 * np.cos(2 * np.pi * 0.27 * index)
    dft = measure.tone_amplitudes(difference, rate, (10e3, 730e3), dft=True)
    fit = measure.tone_amplitudes(difference, rate, (10e3, 730e3), dft=False)
    assert dft == pytest.approx([63.2456e-6, 1e-3], rel=1e-6)
    assert fit == pytest.approx(dft, rel=1e-6)


def test_psrr_no_tone_reads_high(tmp_path):
    psrr_files(tmp_path, 0.0, noise=50e-9)
    status, figures, _ = post("post_psrr.py", tmp_path, "--enable-us", str(ENABLE_US))
    assert status == 0
    assert figures["psrr_10k_db"] > 90 and figures["psrr_730k_db"] > 90


def test_psrr_window_starts_after_enable(tmp_path):
    # A run too short for 100 samples after enable plus 10 us must not borrow earlier ones
    psrr_files(tmp_path, 63e-6, count=90)
    status, figures, error = post("post_psrr.py", tmp_path, "--enable-us", str(ENABLE_US))
    assert status != 0 and not figures and "100 needed" in error


def test_psrr_refuses_a_run_without_tones(tmp_path):
    psrr_files(tmp_path, 0.0)
    status, figures, error = post("post_psrr.py", tmp_path, "--enable-us", str(ENABLE_US))
    assert status != 0 and not figures and "holds no tone" in error


def test_psrr_reads_the_run_with_tones_alone(tmp_path):
    # the psrr rows read no run without tones: a garbled one changes nothing, and the floor fails on it
    amplitude = 0.020 * 10 ** (-50 / 20)
    psrr_files(tmp_path, amplitude, tone_730k=0.020 * 10 ** (-35 / 20))
    (tmp_path / "psrr_none.dat").write_text("garbled\n")
    status, figures, _ = post("post_psrr.py", tmp_path, "--enable-us", str(ENABLE_US), "--samples", "40")
    assert status == 0
    assert figures["psrr_10k_db"] == pytest.approx(50.0, abs=0.1)
    assert figures["psrr_730k_db"] == pytest.approx(35.0, abs=0.1)
    status, figures, error = post("post_psrr.py", tmp_path, "--enable-us", str(ENABLE_US), "--samples", "40", "--floor")
    assert status != 0 and not figures and "psrr_none.dat" in error


def test_psrr_floor_reads_both_tones(tmp_path):
    # residues of 3 uV at 10 kHz and 5 uV at 730 kHz in the run without tones; unequal, both orders;
    # the run with tones is not read
    holds = periodic_holds(int(ENABLE_US + 10) + 41)
    starts = np.array([fall for fall, _ in holds])
    stop = holds[-1][0] + 100e-9
    for low, high in ((3e-6, 5e-6), (5e-6, 3e-6)):
        held = 1.0 + low * np.sin(2 * np.pi * 10e3 * starts + 0.4) + high * np.sin(2 * np.pi * 730e3 * starts + 0.9)
        write(tmp_path / "psrr_none.dat", waveform(holds, [1.0] * len(holds), list(held), stop, step=20e-9))
        status, figures, _ = post("post_psrr.py", tmp_path, "--enable-us", str(ENABLE_US), "--samples", "40", "--floor")
        assert status == 0 and set(figures) == {"none_10k_uv", "none_730k_uv"}
        assert figures["none_10k_uv"] == pytest.approx(low * 1e6, abs=0.05)
        assert figures["none_730k_uv"] == pytest.approx(high * 1e6, abs=0.05)


# Missing and garbled input

@pytest.mark.parametrize("case, words", [
    ("measure_missing_column.dat", "no column adc"),
    ("measure_garbled_row.dat", "unreadable row"),
    ("measure_repeated_time.dat", "wr_singlescale"),
    ("measure_short_row.dat", "unreadable row"),
])
def test_garbled_input_fails(tmp_path, case, words):
    (tmp_path / "transfer.dat").write_text((CASES / case).read_text())
    status, figures, error = post("post_transfer.py", tmp_path, "--samples", "1")
    assert status != 0 and not figures and words in error


def test_missing_file_fails(tmp_path):
    for script in ("post_transfer.py", "post_gain.py", "post_offset.py", "post_settle.py"):
        status, figures, error = post(script, tmp_path)
        assert status != 0 and not figures and "no such file" in error
    status, figures, error = post("post_psrr.py", tmp_path, "--enable-us", "2")
    assert status != 0 and not figures and "no such file" in error


def test_too_few_cycles_fails(tmp_path):
    staircase_file(tmp_path, "transfer.dat", STAIRCASE[:3], extra_cycles=0)
    status, figures, error = post("post_transfer.py", tmp_path)
    assert status != 0 and not figures and "5 needed" in error
    staircase_file(tmp_path, "gain.dat", GAIN_LEVELS[:4], extra_cycles=0)
    status, figures, error = post("post_gain.py", tmp_path)
    assert status != 0 and not figures


def test_missing_supply_fails(tmp_path):
    staircase_file(tmp_path, "transfer.dat", STAIRCASE)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post_transfer.py"), "--dir", str(tmp_path)],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout and "SIGNOFF_VDD" in done.stderr


def test_inverted_hold_fails(tmp_path):
    path = staircase_file(tmp_path, "transfer.dat", STAIRCASE)
    data = measure.read_wrdata(path)
    data["hold"] = VDD - data["hold"]
    with pytest.raises(measure.MeasureError, match="without rising"):
        measure.held_samples(data, VDD)


# READY: the held samples that the ADC is told to convert

def ready_waveform(data, rise, fall=None):
    """READY low, rising at rise (s), and falling again at fall if given."""
    t = data["time"]
    ready = ramp(t, rise, 1e-9, 0.0, VDD)
    if fall is not None:
        ready = np.where(t >= fall, ramp(t, fall, 1e-9, VDD, 0.0), ready)
    return dict(data, ready=ready)


def test_ready_keeps_the_samples_that_end_with_ready_high():
    # hold 0 warms up, holds 1 to 5 carry the staircase, the run cuts hold 6 short
    holds = periodic_holds(len(STAIRCASE) + 2)
    inputs = [0.8] + STAIRCASE + [1.0]
    data = waveform(holds, inputs, inputs, holds[-1][0] + 100e-9)
    data = ready_waveform(data, holds[1][0] + 1.5e-9)
    samples = measure.held_samples(data, VDD, ready=True)
    assert len(samples.start) == len(STAIRCASE)
    assert samples.vin == pytest.approx(STAIRCASE, abs=1e-3)


def test_ready_never_rising_or_falling_again_is_refused(tmp_path):
    holds = periodic_holds(4)
    data = waveform(holds, [0.8] * 5, [0.8] * 5, holds[-1][0] + 100e-9)
    with pytest.raises(measure.MeasureError, match="no READY column"):
        measure.held_samples(data, VDD, ready=True)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.held_samples(ready_waveform(data, 1.0), VDD, ready=True)
    with pytest.raises(measure.MeasureError, match="falls 1 times"):
        measure.held_samples(ready_waveform(data, holds[1][0], holds[2][0]), VDD, ready=True)
    with pytest.raises(measure.MeasureError, match="after 2 hold phases; one is expected"):
        measure.held_samples(ready_waveform(data, holds[2][0] + 1.5e-9), VDD, ready=True)
    with pytest.raises(measure.MeasureError, match="after 0 hold phases; one is expected"):
        measure.held_samples(ready_waveform(data, holds[0][0] + 1.5e-9), VDD, ready=True)


# Sampling instant (aperture delay)

APERTURE_NETS = ("clk", "hold", "out", "adc", "vin", "xdut.p1e", "xdut.p1eb")


def aperture_file(folder, lags, offset=0.0, slope=25e3, order="up", gate=(1.3e-9, 1.1e-9), cross=(0.0, 0.0)):
    """Two held samples of a triangle through VCM, held as VIN lags[k] seconds after CLK's fall plus offset.

    order "up" rises through VCM at the first hold's start and falls through it at the second's;
    "down" the other way round. lags are (rising ramp, falling ramp); cross moves each crossing of
    VCM that many seconds after CLK's fall. P1E falls and P1EB rises gate seconds after CLK falls.
    """
    holds = periodic_holds(3)
    starts = [fall for fall, _ in holds[:2]]
    signs = (1, -1) if order == "up" else (-1, 1)
    lag_of = {1: lags[0], -1: lags[1]}

    # Triangle: each ramp through VCM at its hold's start (moved by cross), turning halfway between
    peak = (starts[0] + starts[1]) / 2
    line = [lambda t, k=k: VCM + signs[k] * slope * (t - starts[k] - cross[k]) for k in range(2)]
    held = [line[k](starts[k] + lag_of[signs[k]]) + offset for k in range(2)]
    stop = holds[-1][0] + 100e-9
    data = waveform(holds, [VCM] * 3, held + [held[-1]], stop)
    t = data["time"]
    data["vin"] = np.where(t < peak, line[0](t), line[1](t))
    p1e, p1eb = np.full_like(t, VDD), np.zeros_like(t)
    for fall, rise in holds:
        phase = (t >= fall) & (t < rise + 5e-9)
        p1e[phase] = np.maximum(ramp(t[phase], fall + gate[0], 0.5e-9, VDD, 0), ramp(t[phase], rise + 3e-9, 0.5e-9, 0, VDD))
        p1eb[phase] = np.minimum(ramp(t[phase], fall + gate[1], 0.5e-9, 0, VDD), ramp(t[phase], rise + 3e-9, 0.5e-9, VDD, 0))
    data["xdut.p1e"], data["xdut.p1eb"] = p1e, p1eb
    return write(folder / "aperture.dat", data, names=APERTURE_NETS)


def test_aperture_known_answer(tmp_path):
    # 20 ns after CLK's fall on both ramps, 0.3 mV offset: a slip of the factor 2 reads 40 or 10 ns,
    # a swapped difference -20 ns, and an offset left in 32 ns
    aperture_file(tmp_path, (20e-9, 20e-9), offset=0.3e-3)
    status, figures, _ = post("post_aperture.py", tmp_path)
    assert status == 0
    assert figures["aperture_delay_ns"] == pytest.approx(20.0, abs=0.01)
    assert figures["p1e_delay_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["p1eb_delay_ns"] == pytest.approx(1.1, abs=0.01)
    assert figures["lag_after_p1e_ns"] == pytest.approx(1.3 - 20.0, abs=0.01)
    assert figures["slope_mv_per_us"] == pytest.approx(25.0, rel=1e-6)


@pytest.mark.parametrize("slope", [25e3, 100e3])
def test_aperture_instant_before_the_fall_reads_negative(tmp_path, slope):
    # The input network's tracking lag: the held sample is VIN 6 ns before CLK's fall, at either slope
    aperture_file(tmp_path, (-6e-9, -6e-9), offset=-0.2e-3, slope=slope)
    status, figures, _ = post("post_aperture.py", tmp_path)
    assert status == 0
    assert figures["aperture_delay_ns"] == pytest.approx(-6.0, abs=0.01)
    assert figures["lag_after_p1e_ns"] == pytest.approx(7.3, abs=0.01)


@pytest.mark.parametrize("order", ["up", "down"])
def test_aperture_unequal_lags_read_their_mean_either_order(tmp_path, order):
    aperture_file(tmp_path, (24e-9, 10e-9), offset=0.1e-3, order=order)
    status, figures, _ = post("post_aperture.py", tmp_path)
    assert status == 0
    assert figures["aperture_delay_ns"] == pytest.approx(17.0, abs=0.01)
    data = measure.read_wrdata(tmp_path / "aperture.dat", names=APERTURE_NETS)
    samples = measure.held_samples(data, VDD)
    delay, offset, up, down = measure.aperture(data, samples, VCM)
    assert (up, down) == pytest.approx((25e3, -25e3), rel=1e-6)
    # the half difference of the lags lands in the offset: 0.1 mV + 25 mV/us * 7 ns
    assert offset == pytest.approx(0.1e-3 + 25e3 * 7e-9, abs=1e-8)


def test_aperture_crossing_off_clk_reads_at_the_pin(tmp_path):
    # VCM crossed 0.5 ns after CLK's fall: e is taken against VIN at the fall, so the delay holds
    aperture_file(tmp_path, (15e-9, 15e-9), cross=(0.5e-9, 0.5e-9))
    status, figures, _ = post("post_aperture.py", tmp_path)
    assert status == 0
    assert figures["aperture_delay_ns"] == pytest.approx(15.0, abs=0.01)


def test_aperture_refuses_two_ramps_the_same_way(tmp_path):
    aperture_file(tmp_path, (20e-9, 20e-9))
    data = measure.read_wrdata(tmp_path / "aperture.dat", names=APERTURE_NETS)
    data["vin"] = VCM + 25e3 * (data["time"] - 0.5e-6) - np.where(data["time"] > 1e-6, 25e-3, 0.0)
    samples = measure.held_samples(data, VDD)
    with pytest.raises(measure.MeasureError, match="one rising and one falling"):
        measure.aperture(data, samples, VCM)


def test_aperture_refuses_a_flat_input_and_one_far_from_vcm(tmp_path):
    aperture_file(tmp_path, (20e-9, 20e-9), slope=0.5e3)
    status, figures, error = post("post_aperture.py", tmp_path)
    assert status != 0 and not figures and "not a ramp" in error
    aperture_file(tmp_path, (20e-9, 20e-9), cross=(-200e-9, 0.0))
    status, figures, error = post("post_aperture.py", tmp_path)
    assert status != 0 and not figures and "from VCM" in error


def test_aperture_refuses_a_gate_that_never_falls(tmp_path):
    aperture_file(tmp_path, (20e-9, 20e-9), gate=(80e-9, 1.1e-9))
    status, figures, error = post("post_aperture.py", tmp_path)
    assert status != 0 and not figures and "xdut.p1e does not fall" in error


@pytest.mark.parametrize("case, words", [
    ("measure_missing_column.dat", "no column"),
    ("measure_garbled_row.dat", "unreadable row"),
    ("measure_short_row.dat", "unreadable row"),
])
def test_aperture_garbled_input_fails(tmp_path, case, words):
    (tmp_path / "aperture.dat").write_text((CASES / case).read_text())
    status, figures, error = post("post_aperture.py", tmp_path)
    assert status != 0 and not figures and words in error


def test_aperture_missing_file_or_gate_column_fails(tmp_path):
    status, figures, error = post("post_aperture.py", tmp_path)
    assert status != 0 and not figures and "no such file" in error
    aperture_file(tmp_path, (20e-9, 20e-9))
    data = measure.read_wrdata(tmp_path / "aperture.dat", names=APERTURE_NETS)
    write(tmp_path / "aperture.dat", data, names=APERTURE_NETS[:-1])
    status, figures, error = post("post_aperture.py", tmp_path)
    assert status != 0 and not figures and "no column xdut.p1eb" in error

# Droop: the clock stopped low at each end of the range

DROOP_READ_NS = 503.0  # HOLD falls 5 ns after CLK rises in these waveforms; OUT is read 2 ns before


def droop_file(folder, rates, ends=(0.4, 1.2), hold=3e-6, bend=None, name="droop.dat"):
    """Hold 0 at 1 MHz, then two stopped holds of ends[0] and ends[1] with one sample phase between.

    rates: drift of OUT in each stopped hold (V/s, equal to uV/us); bend(t) adds to the second
    one's drift from its start. READY rises with the first stopped hold; the run ends in the second.
    """
    first = 1.5e-6
    second = first + hold + PERIOD / 2
    holds = [(0.5e-6, 1.0e-6), (first, first + hold), (second, second + 10e-6)]
    stop = second + hold

    def settle(k, t):
        final = [VCM] + list(ends)
        step = final[k] + (VCM - final[k]) * np.exp(-(t - holds[k][0]) / 20e-9)
        if k == 0:
            return step
        drift = rates[k - 1] * (t - holds[k][0])
        if bend is not None and k == 2:
            drift = drift + bend(t - holds[k][0])
        return step + drift

    data = waveform(holds, [VCM] + list(ends), [VCM] + list(ends), stop, step=5e-9, settle=settle)
    data = ready_waveform(data, first + 1.5e-9)
    return write(folder / name, data, names=("clk", "hold", "out", "adc", "vin", "ready"))


def limit_us(rate):
    """Longest hold within 0.4 mV of the read value, on a straight drift of rate (V/s)."""
    return DROOP_READ_NS * 1e-3 + 0.4e-3 / abs(rate) * 1e6


def test_droop_known_answer(tmp_path):
    # +20 uV/us at 0.4 V, -7 uV/us at 1.2 V: a factor 2, a lost sign or swapped ends all read wrong
    droop_file(tmp_path, (20.0, -7.0))
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status == 0, error
    assert figures["droop_low_uv_us"] == pytest.approx(20.0, rel=1e-4)
    assert figures["droop_high_uv_us"] == pytest.approx(-7.0, rel=1e-4)
    assert figures["droop_uv_us"] == pytest.approx(20.0, rel=1e-4)
    assert figures["hold_max_low_us"] == pytest.approx(limit_us(20.0), rel=1e-4)
    assert figures["hold_max_high_us"] == pytest.approx(limit_us(-7.0), rel=1e-4)
    assert figures["hold_max_us"] == pytest.approx(limit_us(20.0), rel=1e-4)
    share = (-7.0 - 20.0) * DROOP_READ_NS * 1e-9 / 0.8 * 100
    assert figures["droop_gain_error_pct"] == pytest.approx(share, rel=1e-3)
    assert figures["droop_gain_error_abs_pct"] == pytest.approx(-share, rel=1e-3)
    assert "from the fitted line" in error


@pytest.mark.parametrize("ends", [(0.4, 1.2), (1.2, 0.4)])
@pytest.mark.parametrize("rates", [(5.0, -30.0), (-30.0, 5.0)])
def test_droop_unequal_ends_either_order(tmp_path, ends, rates):
    droop_file(tmp_path, rates, ends=ends)
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status == 0, error
    by_end = dict(zip(ends, rates))
    assert figures["droop_low_uv_us"] == pytest.approx(by_end[0.4], rel=1e-4)
    assert figures["droop_high_uv_us"] == pytest.approx(by_end[1.2], rel=1e-4)
    assert figures["droop_uv_us"] == pytest.approx(30.0, rel=1e-4)
    assert figures["hold_max_us"] == pytest.approx(limit_us(30.0), rel=1e-4)
    share = (by_end[1.2] - by_end[0.4]) * DROOP_READ_NS * 1e-9 / 0.8 * 100
    assert figures["droop_gain_error_pct"] == pytest.approx(share, rel=1e-3)


def test_droop_hold_limit_measured_in_the_run(tmp_path):
    # -300 uV/us leaves the 0.4 mV band 1.33 us after the read, inside the 3 us hold
    droop_file(tmp_path, (-300.0, 10.0))
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status == 0, error
    assert figures["hold_max_low_us"] == pytest.approx(limit_us(-300.0), abs=2e-3)
    assert figures["hold_max_us"] == pytest.approx(limit_us(-300.0), abs=2e-3)
    assert "measured in the run" in error and "from the fitted line" in error


def test_droop_bent_line_fails(tmp_path):
    # the second hold's drift slows with a 1 us time constant: its halves disagree
    droop_file(tmp_path, (20.0, 0.0), bend=lambda t: 40.0 * 1e-6 * (1 - np.exp(-t / 1e-6)))
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status != 0 and not figures and "not a straight line" in error


def test_droop_line_in_library():
    t = np.linspace(0, 2e-6, 401)
    slope, level = measure.drift_line(t, 0.7 + 12.5 * t, 0.0, 2e-6)
    assert slope == pytest.approx(12.5, rel=1e-9) and level == pytest.approx(0.7, abs=1e-12)
    with pytest.raises(measure.MeasureError, match="not a straight line"):
        measure.drift_line(t, 0.7 + 12.5 * t + 5e6 * t ** 2, 0.0, 2e-6)
    with pytest.raises(measure.MeasureError, match="needed"):
        measure.drift_line(t, 0.7 + 12.5 * t, 1.5e-6, 2e-6)


def test_droop_needs_two_stopped_holds_at_both_ends(tmp_path):
    droop_file(tmp_path, (20.0, 20.0), ends=(1.0, 1.2))
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status != 0 and not figures and "not the two ends" in error
    holds = periodic_holds(6)
    data = ready_waveform(waveform(holds, [0.4] * 6, [0.4] * 6, holds[-1][0] + 100e-9), holds[1][0] + 1.5e-9)
    write(tmp_path / "droop.dat", data, names=("clk", "hold", "out", "adc", "vin", "ready"))
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status != 0 and not figures and "0 holds of 2 us or more" in error


def test_droop_missing_or_garbled_input_fails(tmp_path):
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status != 0 and not figures and "no such file" in error
    path = droop_file(tmp_path, (20.0, -7.0))
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status != 0 and not figures and "unreadable row" in error
    # no READY column, and no HOLD column
    data = measure.read_wrdata(droop_file(tmp_path, (20.0, -7.0)))
    write(tmp_path / "droop.dat", data, names=("clk", "hold", "out", "adc", "vin"))
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status != 0 and not figures and "no column ready" in error
    write(tmp_path / "droop.dat", data, names=("clk", "out", "adc", "vin", "ready"))
    status, figures, error = post("post_droop.py", tmp_path, "--ready")
    assert status != 0 and not figures and "no column hold" in error


def test_droop_without_a_1mhz_hold_fails(tmp_path):
    data = measure.read_wrdata(droop_file(tmp_path, (20.0, -7.0)))
    data["hold"] = np.where(data["time"] < 1.2e-6, 0.0, data["hold"])
    with pytest.raises(measure.MeasureError, match="normal read time is unknown"):
        measure.droop(data, VDD)

# Clear pulses under the minimum (seq_pulse's sweep, post_seq_pulse.py)

SWEEP_WIDTHS = [0.1] + [round(0.2 + 0.05 * k, 2) for k in range(17)] + [1.5, 2.5, 4.0]
# RST_N's fine steps halfway between EN's, as the deck has them
SWEEP_WIDTHS_RST = [0.1, 0.175] + [round(0.225 + 0.05 * k, 3) for k in range(16)] + [1.5, 2.5, 4.0]
SWEEP_SLOT = 400e-9
SWEEP_FIRST = 840e-9


def runt_behaviour(width):
    """What READY and RUN do after a pulse of width ns, in ns after its fall: RUN's fall (None
    if the pulse clears nothing), READY's rise and fall again (None if it stays low).

    0.35 to 0.55 ns: READY rises again 0.4 ns after the pin and outlasts RUN's fall, longest at
    0.45 ns; 0.6 to 0.65 ns: READY rises again but falls before RUN does.
    """
    if width < 0.3:
        return None, None
    run_fall = 0.9
    if 0.35 <= width <= 0.55:
        rise = width + 0.4
        return run_fall, (rise, run_fall + 0.3 - 2 * abs(width - 0.45))
    if 0.6 <= width <= 0.65:
        return run_fall, (width + 0.1, run_fall - 0.05)
    return run_fall, None


def sweep_data(widths=SWEEP_WIDTHS, behaviour=runt_behaviour, stop_after=SWEEP_SLOT, step=0.5e-9, fine=0.01e-9,
               rst_widths=SWEEP_WIDTHS_RST):
    """Units a, b and c pulse EN, d, e and f RST_N, the widths dealt out as the deck deals them."""
    per_unit = [widths[k::3] for k in range(3)] + [rst_widths[k::3] for k in range(3)]
    slots = max(map(len, per_unit))
    stop = SWEEP_FIRST + (slots - 1) * SWEEP_SLOT + stop_after
    starts = [SWEEP_FIRST + k * SWEEP_SLOT for k in range(slots)]
    around = np.arange(-1e-9, 3e-9, fine)
    t = np.unique(np.concatenate([np.arange(0, stop, step), [stop]] + [start + around for start in starts]))
    t = t[t <= stop]
    # CLK rises 100 ns before each pulse and falls 60 ns before it
    clk = np.zeros_like(t)
    for start in starts:
        clk = np.maximum(clk, np.minimum(ramp(t, start - 100e-9, 1e-9, 0, VDD), ramp(t, start - 60e-9, 1e-9, VDD, 0)))
    data = {"time": t, "clk": clk}
    for index, unit in enumerate("abcdef"):
        pin = "en" if index < 3 else "rst"
        other = "rst" if pin == "en" else "en"
        data[f"{other}_{unit}"] = ramp(t, 0.2e-6, 2e-9, 0, VDD)
        released = ramp(t, 0.4e-6, 2e-9, 0, VDD)
        armed = ramp(t, 0.8e-6, 0.1e-9, 0, VDD)
        pin_v, run, ready, hold = released.copy(), armed.copy(), armed.copy(), armed.copy()
        for start, width in zip(starts, per_unit[index]):
            w = width * 1e-9
            window = (t >= start - 0.5e-9) & (t < start + SWEEP_SLOT - 1e-9)
            pin_v[window] = np.maximum(ramp(t[window], start, 0.1e-9, VDD, 0), ramp(t[window], start + w, 0.1e-9, 0, VDD))
            run_fall, again = behaviour(width)
            if run_fall is None:
                continue
            back = start + 200e-9
            run[window] = np.maximum(ramp(t[window], start + run_fall * 1e-9, 0.1e-9, VDD, 0), ramp(t[window], back, 0.1e-9, 0, VDD))
            hold[window] = np.maximum(ramp(t[window], start + 2e-9, 0.1e-9, VDD, 0), ramp(t[window], back + 50e-9, 0.1e-9, 0, VDD))
            level = np.maximum(ramp(t[window], start + 0.2e-9, 0.1e-9, VDD, 0), ramp(t[window], back + 150e-9, 0.1e-9, 0, VDD))
            if again is not None:
                rise, fall = again
                level = np.maximum(level, np.minimum(ramp(t[window], start + rise * 1e-9, 0.1e-9, 0, VDD),
                                                     ramp(t[window], start + fall * 1e-9, 0.1e-9, VDD, 0)))
            ready[window] = level
        data.update({f"{pin}_{unit}": pin_v, f"run_{unit}": run, f"ready_{unit}": ready, f"hold_{unit}": hold})
    return data


def sweep_post(folder, data, *extra, pulses=len(SWEEP_WIDTHS)):
    names = measure.sweep_columns()
    write(folder / measure.SWEEP_FILE, data, names=names)
    arguments = ["--pulses", str(pulses), *extra] if pulses is not None else list(extra)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post_seq_pulse.py"), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    figures = {name.strip(): float(value) for name, _, value in
               (line.partition(" = ") for line in done.stdout.splitlines() if " = " in line)}
    return done.returncode, figures, done.stdout, done.stderr


def test_stretches_interpolate_and_meet():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    ready = np.array([0.0, 2.0, 2.0, 2.0, 0.0, 0.0])
    run = np.array([2.0, 2.0, 0.0, 0.0, 0.0, 2.0])
    assert np.ravel(measure.above(t, ready, 1.0)) == pytest.approx([0.5, 3.5])
    assert np.ravel(measure.below(t, run, 1.0)) == pytest.approx([1.5, 4.5])
    assert np.ravel(measure.overlap(measure.above(t, ready, 1.0), measure.below(t, run, 1.0))) == pytest.approx([1.5, 3.5])
    # stretches that the run starts or ends inside
    assert np.ravel(measure.above(t, 2.0 - ready, 1.0)) == pytest.approx([0.0, 0.5, 3.5, 5.0])
    assert measure.overlap([(0, 1), (2, 3)], [(0.5, 2.5)]) == [(0.5, 1), (2, 2.5)]


def test_runt_sweep_known_answer(tmp_path):
    status, figures, out, error = sweep_post(tmp_path, sweep_data())
    assert status == 0, error
    assert figures["sweep_pulses"] == 2 * len(SWEEP_WIDTHS)
    # 0.35 to 0.55 ns: five widths on EN, four on RST_N; 0.6 to 0.65 ns raise READY only while RUN is high
    assert figures["runt_pulses"] == 9
    assert figures["runt_pulse_max_ns"] == pytest.approx(0.55, abs=1e-3)
    assert figures["runt_pulse_max_en_ns"] == pytest.approx(0.55, abs=1e-3)
    assert figures["runt_pulse_max_rst_ns"] == pytest.approx(0.525, abs=1e-3)
    # at 0.45 ns READY rises 0.85 ns after the fall and falls 1.2 ns after it, RUN falls at 0.9 ns
    assert figures["runt_ready_max_ns"] == pytest.approx(0.3, abs=1e-3)
    assert "no runt" not in out


def test_runt_counts_only_while_run_is_low(tmp_path):
    # a measure that took READY's return alone would call 0.65 ns a runt
    def late(width):
        run_fall, again = runt_behaviour(width)
        return (run_fall, (width + 0.1, run_fall - 0.05)) if width >= 0.3 else (run_fall, again)
    status, figures, _, error = sweep_post(tmp_path, sweep_data(behaviour=late))
    assert status == 0, error
    assert figures["runt_pulses"] == 0 and figures["runt_pulse_max_ns"] == 0


def test_runt_after_the_pin_returns_is_counted(tmp_path):
    # READY high with RUN low only after the pulse has ended: a window that closed at the pin's
    # return would see nothing
    def after(width):
        return (0.9, (1.0, 1.4)) if width == 4.0 else (None, None)
    status, figures, _, error = sweep_post(tmp_path, sweep_data(behaviour=after))
    assert status == 0, error
    assert figures["runt_pulse_max_ns"] == pytest.approx(4.0, abs=1e-3)
    assert figures["runt_ready_max_ns"] == pytest.approx(0.4, abs=1e-3)


def test_no_runt_prints_zero_and_says_so(tmp_path):
    status, figures, out, error = sweep_post(tmp_path, sweep_data(behaviour=lambda width: (0.9, None)))
    assert status == 0, error
    assert figures["runt_pulse_max_ns"] == 0 and figures["runt_ready_max_ns"] == 0
    assert "no runt" in out and "42 pulses of 0.10 to 4.00 ns" in out


def test_sweep_missing_input_fails(tmp_path):
    status, figures, _, error = sweep_post(tmp_path, sweep_data(), pulses=None)
    assert status != 0 and not figures and "--pulses" in error
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "nowhere"), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post_seq_pulse.py"), "--pulses", "21"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and not done.stdout and "no such file" in done.stderr
    data = sweep_data()
    del data["hold_c"]
    with pytest.raises(measure.MeasureError, match="no column hold_c"):
        names = [name for name in measure.sweep_columns() if name != "hold_c"]
        measure.read_wrdata(write(tmp_path / "short.dat", data, names=names), measure.sweep_columns())


@pytest.mark.parametrize("widths, rst_widths, words", [
    (SWEEP_WIDTHS[:-1] + [3.0], SWEEP_WIDTHS_RST, "EN pulses span 0.100 to 3.000 ns"),
    ([width for width in SWEEP_WIDTHS if width != 0.6] + [0.62], SWEEP_WIDTHS_RST, "EN pulses leave a gap wider than 0.05 ns"),
    (SWEEP_WIDTHS, [0.1, 0.15, 0.16] + SWEEP_WIDTHS_RST[3:], "RST pulses leave a gap wider than 0.05 ns"),
])
def test_sweep_with_missing_widths_fails(tmp_path, widths, rst_widths, words):
    status, figures, _, error = sweep_post(tmp_path, sweep_data(widths=widths, rst_widths=rst_widths))
    assert status != 0 and not figures and words in error


def test_sweep_with_a_pulse_short_fails(tmp_path):
    status, figures, _, error = sweep_post(tmp_path, sweep_data(widths=SWEEP_WIDTHS[:-1]))
    assert status != 0 and not figures and "20 pulses on EN, 21 expected" in error


def test_sweep_refuses_a_pulse_before_ready(tmp_path):
    data = sweep_data()
    t = data["time"]
    data["ready_b"] = np.where((t > SWEEP_FIRST + SWEEP_SLOT - 5e-9) & (t < SWEEP_FIRST + SWEEP_SLOT), 0.0, data["ready_b"])
    status, figures, _, error = sweep_post(tmp_path, data)
    assert status != 0 and not figures and "READY not high before it" in error


def test_sweep_refuses_a_run_cut_before_ready_returns(tmp_path):
    status, figures, _, error = sweep_post(tmp_path, sweep_data(stop_after=180e-9))
    assert status != 0 and not figures and "not high again when the run ends" in error


def test_sweep_refuses_a_clock_edge_at_the_pulse(tmp_path):
    data = sweep_data()
    t = data["time"]
    edge = SWEEP_FIRST + 2 * SWEEP_SLOT + 2e-9
    data["clk"] = np.maximum(data["clk"], np.minimum(ramp(t, edge, 0.5e-9, 0, VDD), ramp(t, edge + 3e-9, 0.5e-9, VDD, 0)))
    status, figures, _, error = sweep_post(tmp_path, data)
    assert status != 0 and not figures and "CLK not low" in error


def test_runt_is_the_longest_stretch_not_the_sum(tmp_path):
    # two stretches of READY high with RUN low after the 4 ns pulse on EN: 0.2 and 0.3 ns
    def two(width):
        return (0.9, (1.0, 1.2)) if width == 4.0 else (None, None)
    data = sweep_data(behaviour=two)
    t = data["time"]
    start = SWEEP_FIRST + 6 * SWEEP_SLOT
    bump = np.minimum(ramp(t, start + 1.5e-9, 0.1e-9, 0, VDD), ramp(t, start + 1.8e-9, 0.1e-9, VDD, 0))
    data["ready_c"] = np.maximum(data["ready_c"], bump)
    status, figures, _, error = sweep_post(tmp_path, data)
    assert status == 0, error
    assert figures["runt_ready_max_ns"] == pytest.approx(0.3, abs=1e-3)


# Gain changes from the GAIN pins

MODE_NETS = ("clk", "hold", "out", "adc", "vin", "ready", "gain1", "gain0", "xdut.gb", "xdut.gc")
MODE_HOLDS = 25
# (time, GAIN1 GAIN0 after it): mid-hold 00 to 01, mid-sample 01 to 00, mid-hold 00 to 11, mid-sample 11 to 00
MODE_CHANGES = [(3.7e-6, (0, 1)), (9.2e-6, (0, 0)), (15.7e-6, (1, 1)), (19.3e-6, (0, 0))]
# hold k's gain, the applied selects changing at the third rising edge after each change (k us)
MODE_GAINS = [1] * 6 + [2] * 6 + [1] * 13
# READY low from the synchronising edge (second rising edge after a change) to the second hold
# phase after the new gain applies, or after the code returns from 11
MODE_READY_LOW = [(5.01e-6, 7.5015e-6), (11.01e-6, 13.5015e-6), (17.01e-6, 22.5015e-6)]
MODE_SELECTS = {1: (0, 0), 2: (1, 0), 4: (1, 1)}


def modes_file(folder, changes=MODE_CHANGES, gains=MODE_GAINS, ready_low=MODE_READY_LOW, error=None,
               offset=0.05e-3, mixed=None):
    """Holds 0 to 23 at 1 MHz, VIN alternating VCM + 0.1 V (even holds) and VCM - 0.1 V, READY high
    from hold 1 outside ready_low; error {hold: volts} moves held samples; mixed: a hold in which the
    select GB changes from 100 ns after CLK falls to HOLD's fall."""
    holds = periodic_holds(MODE_HOLDS)
    inputs = [VCM + (0.1 if k % 2 == 0 else -0.1) for k in range(MODE_HOLDS)]
    held = [VCM + offset + gain * (level - VCM) for gain, level in zip(gains, inputs)]
    for k, value in (error or {}).items():
        held[k] += value
    data = waveform(holds, inputs, held, holds[-1][0] + 100e-9)
    t = data["time"]
    ready = ramp(t, holds[1][0] + 1.5e-9, 1e-9, 0.0, VDD)
    for low, high in ready_low:
        ready = np.where((t >= low - 1e-9) & (t < high - 1e-9), np.minimum(ready, np.maximum(
            ramp(t, low, 1e-9, VDD, 0.0), ramp(t, high, 1e-9, 0.0, VDD))), ready)
    data["ready"] = ready
    code = {"gain1": np.zeros_like(t), "gain0": np.zeros_like(t)}
    for when, (one, zero) in changes:
        for pin, level in (("gain1", one), ("gain0", zero)):
            code[pin] = np.where(t >= when - 1e-9, ramp(t, when, 2e-9, code[pin][np.searchsorted(t, when - 2e-9)], level * VDD), code[pin])
    data.update(code)
    selects = np.array([MODE_SELECTS[gain] for gain in gains], float)
    for name, column in (("xdut.gb", 0), ("xdut.gc", 1)):
        level = np.full_like(t, selects[0, column] * VDD)
        for k in range(1, len(gains)):
            if selects[k, column] != selects[k - 1, column]:
                level = np.where(t >= holds[k][0] - 0.4e-6, selects[k, column] * VDD, level)
        if mixed is not None and name == "xdut.gb":
            level = np.where((t >= holds[mixed][0] + 100e-9) & (t < holds[mixed][1] + 20e-9), VDD - level, level)
        data[name] = level
    return write(folder / "modes.dat", data, names=MODE_NETS)


def test_modes_clean_run(tmp_path):
    modes_file(tmp_path)
    status, figures, error = post("post_modes.py", tmp_path)
    assert status == 0, error
    assert figures["changes"] == 4
    assert figures["wrong_gain_samples"] == 0
    assert figures["before_change_mv"] == pytest.approx(0, abs=1e-6)
    # the offset alone, 0.05 mV
    assert figures["after_change_mv"] == pytest.approx(0.05, abs=1e-3)
    assert figures["ready_holdoff_cycles"] == 2
    assert figures["invalid_ready_samples"] == 0
    assert figures["invalid_kept_mv"] == pytest.approx(0.05, abs=1e-3)
    assert "0 ready samples since the change into 11" in error


@pytest.mark.parametrize("first, second", [(0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3)])
def test_modes_before_change_worst_either_order(tmp_path, first, second):
    # hold 4 is the last ready sample before the first change, hold 10 before the second;
    # a factor 2 or a settled value taken from the disturbed sample itself reads wrong
    modes_file(tmp_path, error={4: first, 10: -second})
    status, figures, error = post("post_modes.py", tmp_path)
    assert status == 0, error
    assert figures["before_change_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["wrong_gain_samples"] == 0


@pytest.mark.parametrize("first, second", [(0.5e-3, 1.5e-3), (1.5e-3, 0.5e-3)])
def test_modes_after_change_worst_either_order(tmp_path, first, second):
    # hold 7 is the first ready sample at gain 2, hold 13 the first back at gain 1
    modes_file(tmp_path, offset=0.0, error={7: first, 13: -second})
    status, figures, error = post("post_modes.py", tmp_path)
    assert status == 0, error
    assert figures["after_change_mv"] == pytest.approx(1.5, abs=1e-3)
    # the after sample is not taken as settled for the next change
    assert figures["before_change_mv"] == pytest.approx(0, abs=1e-6)


def test_modes_wrong_gain_counted(tmp_path):
    # READY back one hold early after the first change, on hold 6 (gain 2 already), and hold 9
    # holding gain 1's value while the selects say gain 2
    ready_low = [(5.01e-6, 6.5015e-6)] + MODE_READY_LOW[1:]
    modes_file(tmp_path, ready_low=ready_low, error={9: -0.1})
    status, figures, error = post("post_modes.py", tmp_path)
    assert status == 0, error
    assert figures["wrong_gain_samples"] == 1
    assert figures["ready_holdoff_cycles"] == 1


def test_modes_mixed_hold_counted(tmp_path):
    modes_file(tmp_path, mixed=8)
    status, figures, error = post("post_modes.py", tmp_path)
    assert status == 0, error
    assert figures["wrong_gain_samples"] == 1


def test_modes_ready_while_11_stands(tmp_path):
    # READY back at hold 19 while the pins still hold 11, hold 19 at gain 1 kept
    ready_low = MODE_READY_LOW[:2] + [(17.01e-6, 19.5015e-6), (20.01e-6, 22.5015e-6)]
    modes_file(tmp_path, ready_low=ready_low)
    status, figures, error = post("post_modes.py", tmp_path)
    assert status == 0, error
    assert figures["invalid_ready_samples"] == 1
    assert figures["wrong_gain_samples"] == 0


def test_modes_gain_not_kept_in_11(tmp_path):
    # the samples while 11 stands at gain 4 (0.4 V away from the kept gain 1's 0.1 V)
    modes_file(tmp_path, error={18: 0.3, 19: -0.3})
    status, figures, error = post("post_modes.py", tmp_path)
    assert status == 0, error
    assert figures["invalid_kept_mv"] == pytest.approx(300.05, abs=1e-2)


def test_modes_refuses_a_change_at_a_clock_edge(tmp_path):
    modes_file(tmp_path, changes=[(4.0e-6 + 1e-9, (0, 1))] + MODE_CHANGES[1:])
    status, figures, error = post("post_modes.py", tmp_path)
    assert status != 0 and not figures and "from a rising CLK edge" in error


def test_modes_refuses_no_settled_reference(tmp_path):
    # READY first rises at hold 4, so the last ready sample before the first change stands alone
    ready_low = [(1.0e-6, 4.5015e-6)] + MODE_READY_LOW
    modes_file(tmp_path, ready_low=ready_low)
    status, figures, error = post("post_modes.py", tmp_path)
    assert status != 0 and not figures and "to settle it against" in error


def test_modes_refuses_missing_or_garbled_input(tmp_path):
    status, figures, error = post("post_modes.py", tmp_path)
    assert status != 0 and not figures and "no such file" in error
    modes_file(tmp_path)
    data = measure.read_wrdata(tmp_path / "modes.dat", names=MODE_NETS)
    write(tmp_path / "modes.dat", data, names=MODE_NETS[:-1])
    status, figures, error = post("post_modes.py", tmp_path)
    assert status != 0 and not figures and "no column xdut.gc" in error
    selects = data["xdut.gb"]
    data["xdut.gb"] = np.full_like(data["time"], VDD / 2)
    write(tmp_path / "modes.dat", data, names=MODE_NETS)
    status, figures, error = post("post_modes.py", tmp_path)
    assert status != 0 and not figures and "neither low nor high" in error
    data["xdut.gb"] = selects
    data["gain0"] = np.zeros_like(data["time"])
    data["gain1"] = np.zeros_like(data["time"])
    write(tmp_path / "modes.dat", data, names=MODE_NETS)
    status, figures, error = post("post_modes.py", tmp_path)
    assert status != 0 and not figures and "never change" in error
