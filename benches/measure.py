"""Held-sample measures of the sample-and-hold benches."""

import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

SIGNALS = ("clk", "hold", "out", "adc", "vin")
# signal ground, V, and the gains of the GAIN pins
VCM = 0.8
GAINS = (1, 2, 4)

# Time held samples from HOLD's falling crossing
OUT_BEFORE_HOLD_FALL = 2e-9
ADC_WINDOW = (10e-9, 40e-9)

# Refuse an ADC window that moves
ADC_WINDOW_FLAT = 1e-3

# Refuse a tone fit that a drift could pass for a 10 kHz tone (under about 20 samples)
FIT_CONDITION = 50


class MeasureError(Exception):
    """A measure that cannot be made from the data given."""


class HeldSamples(NamedTuple):
    start: np.ndarray      # CLK falling crossing that starts each hold phase (s)
    hold_fall: np.ndarray  # HOLD falling crossing that ends it (s)
    vin: np.ndarray        # VIN at the start: the sampled input (V)
    out: np.ndarray        # OUT 2 ns before HOLD falls (V)
    adc: np.ndarray        # ADC capacitor after HOLD falls: the converted sample (V)


def progress(message):
    name = Path(sys.argv[0]).stem or "measure"
    print(f"{name}: {message}", file=sys.stderr, flush=True)


def _signal_name(word):
    """clk for v(clk), V(CLK) or clk."""
    word = word.strip().lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word


def read_wrdata(path, names=SIGNALS):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by their header names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None
    columns = [_signal_name(word) for word in header]
    if not columns or columns[0] != "time":
        raise MeasureError(f"{path}: the header's first column is not time (set wr_vecnames)")
    if len(set(columns)) != len(columns):
        raise MeasureError(f"{path}: repeated columns in the header {header} (set wr_singlescale)")
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[0]} data rows")
    if table.shape[1] != len(columns):
        raise MeasureError(f"{path}: {table.shape[1]} columns of data under {len(columns)} names")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise MeasureError(f"{path}: a value that is not finite on line {row}")
    data = dict(zip(columns, table.T))
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} among {header}")
    if np.any(np.diff(data["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    progress(f"read {path} ({table.shape[0]} rows, {data['time'][-1] * 1e6:.3f} us)")
    return data


def crossings(t, v, level, direction):
    """Times at which v crosses level ("rise", "fall" or "both"), interpolated linearly."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    pick = {"rise": rising, "fall": falling, "both": rising | falling}.get(direction)
    if pick is None:
        raise ValueError(f"direction {direction!r} is not rise, fall or both")
    index = np.flatnonzero(pick)
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def value_at(t, v, when):
    """v interpolated at the times when, all inside the run."""
    when = np.asarray(when, float)
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise MeasureError(f"a time outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return np.interp(when, t, v)


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop], for an uneven time step."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate((value_at(t, v, [start]), v[inside], value_at(t, v, [stop])))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def clock_edges(data, vdd):
    """CLK's falling (hold starts) and rising (hold ends) crossings at vdd/2."""
    t, clk = data["time"], data["clk"]
    if clk.max() < 0.9 * vdd or clk.min() > 0.1 * vdd:
        raise MeasureError(f"CLK spans {clk.min():.3f} to {clk.max():.3f} V, not 0 to {vdd:g} V")
    return crossings(t, clk, vdd / 2, "fall"), crossings(t, clk, vdd / 2, "rise")


def ready_rise(data, vdd):
    """READY's one rising crossing; it must stay high to the end of the run."""
    if "ready" not in data:
        raise MeasureError("no READY column in the data (save and write v(ready))")
    t, ready = data["time"], data["ready"]
    rises = crossings(t, ready, vdd / 2, "rise")
    falls = crossings(t, ready, vdd / 2, "fall")
    if not len(rises):
        raise MeasureError(f"READY never rises (it spans {ready.min():.3f} to {ready.max():.3f} V)")
    if len(rises) > 1 or len(falls):
        raise MeasureError(f"READY rises {len(rises)} times and falls {len(falls)} times; it should rise once")
    return float(rises[0])


def held_samples(data, vdd, skip_cycles=0, least=1, after=None, ready=False):
    """The held samples of every complete hold phase, skipping the first skip_cycles of them.

    A hold phase in which HOLD neither rises nor falls (clock generator disabled) gives no
    sample, nor does one that the run ends before HOLD falls and the ADC window closes.
    after drops the phases that start before that time (s). ready keeps only the phases that
    end with READY high: the samples that the ADC is told to convert.
    """
    t, hold = data["time"], data["hold"]
    starts, _ = clock_edges(data, vdd)
    hold_rises = crossings(t, hold, vdd / 2, "rise")
    hold_falls = crossings(t, hold, vdd / 2, "fall")
    ends = np.append(starts[1:], np.inf)
    kept, idle = [], 0
    for start, end in zip(starts, ends):
        falls = hold_falls[(hold_falls > start) & (hold_falls < end)]
        rises = hold_rises[(hold_rises > start) & (hold_rises < end)]
        if not len(falls) and not len(rises):
            idle += not math.isinf(end)
            continue
        if not len(falls):
            if math.isinf(end):
                continue
            raise MeasureError(f"HOLD still high when the hold phase from {start * 1e6:.4f} us ends")
        fall = falls[0]
        if not np.any(rises < fall):
            raise MeasureError(f"HOLD falls at {fall * 1e6:.4f} us without rising after CLK fell at {start * 1e6:.4f} us")
        if fall + ADC_WINDOW[1] > t[-1]:
            continue
        kept.append((start, fall))
    if ready:
        # READY rises with the second hold phase after the clock generator starts: one before it
        valid = ready_rise(data, vdd)
        dropped = sum(fall <= valid for _, fall in kept)
        if dropped != 1:
            raise MeasureError(f"READY rises at {valid * 1e6:.4f} us after {dropped} hold phases; one is expected")
        kept = [(start, fall) for start, fall in kept if fall > valid]
        progress(f"READY rises at {valid * 1e6:.4f} us: the held sample before it dropped")
    if after is not None:
        kept = [(start, fall) for start, fall in kept if start >= after]
    kept = kept[skip_cycles:]
    progress(f"{len(starts)} hold phases, {idle} idle, {len(kept)} held samples after skipping {skip_cycles}")
    if len(kept) < least:
        raise MeasureError(f"{len(kept)} held samples, {least} needed")
    start, fall = (np.array(column) for column in zip(*kept))
    vin = value_at(t, data["vin"], start)
    out = value_at(t, data["out"], fall - OUT_BEFORE_HOLD_FALL)
    adc = np.empty(len(fall))
    for k, when in enumerate(fall):
        begin, stop = when + ADC_WINDOW[0], when + ADC_WINDOW[1]
        adc[k] = window_mean(t, data["adc"], begin, stop)
        inside = data["adc"][(t >= begin) & (t <= stop)]
        if len(inside) and np.ptp(inside) > ADC_WINDOW_FLAT:
            raise MeasureError(f"the ADC capacitor moves {np.ptp(inside) * 1e3:.2f} mV while held after {when * 1e6:.4f} us")
    return HeldSamples(start, fall, vin, out, adc)


def transfer(samples, gain=1, vcm=VCM):
    """Held output against VCM + gain (VIN - VCM); the ADC sample and its switch's pedestal apart.

    The held output is OUT just before HOLD falls, with the ADC load connected: the bench
    ADC's top-plate switch adds a signal-dependent pedestal of its own, printed separately.
    """
    ideal = vcm + gain * (samples.vin - vcm)
    error = samples.out - ideal
    adc_error = samples.adc - ideal
    pedestal = samples.adc - samples.out
    figures = {"error_mv": float(np.max(np.abs(error))) * 1e3, "offset_mean_mv": float(np.mean(error)) * 1e3,
               "adc_error_mv": float(np.max(np.abs(adc_error))) * 1e3,
               "adc_pedestal_min_mv": float(np.min(pedestal)) * 1e3,
               "adc_pedestal_max_mv": float(np.max(pedestal)) * 1e3}
    for k, (held, adc, vin) in enumerate(zip(samples.out, samples.adc, samples.vin), 1):
        figures[f"held_{k}_v"] = float(held)
        figures[f"adc_{k}_v"] = float(adc)
        figures[f"vin_{k}_v"] = float(vin)
    return figures


def gains(vin, held, gain=1):
    """Gain of the endpoint line and of each segment between neighbouring inputs, by rising input;
    the levels must step the output by at least 0.15 V at the nominal gain."""
    order = np.argsort(vin)
    vin, held = np.asarray(vin)[order], np.asarray(held)[order]
    if np.any(np.diff(vin) * gain < 0.15):
        raise MeasureError(f"inputs {np.round(vin, 4).tolist()} V are not distinct levels")
    segments = np.diff(held) / np.diff(vin)
    endpoint = (held[-1] - held[0]) / (vin[-1] - vin[0])
    return float(endpoint), segments


def gain_error_pct(vin, held, gain=1):
    """Worst slope of the endpoint line and each segment against the nominal gain, in %."""
    endpoint, segments = gains(vin, held, gain)
    return float(np.max(np.abs(np.append(segments, endpoint) / gain - 1))) * 100


def gain(samples, gain=1, vcm=VCM):
    """Gain error of OUT and of the ADC sample against the nominal gain, and the ADC switch's
    pedestal, by rising input; with the held error against VCM + gain (VIN - VCM)."""
    order = np.argsort(samples.vin)
    out, adc = samples.out[order], samples.adc[order]
    pedestal = adc - out
    figures = {"error_pct": gain_error_pct(samples.vin, samples.out, gain),
               "adc_error_pct": gain_error_pct(samples.vin, samples.adc, gain),
               "function_mv": float(np.max(np.abs(out - (vcm + gain * (samples.vin[order] - vcm))))) * 1e3}
    endpoint, segments = gains(samples.vin, samples.out, gain)
    figures["endpoint_gain"] = endpoint
    for k, value in enumerate(segments, 1):
        figures[f"segment_{k}_gain"] = float(value)
    for k, value in enumerate(pedestal, 1):
        figures[f"pedestal_{k}_mv"] = float(value) * 1e3
    figures["adc_switch_gain_pct"] = float(np.polyfit(out, pedestal, 1)[0]) * 100
    return figures


def settle(data, vdd, tolerance=0.4e-3, signal="adc", stretch=2e-6, fit=0.8e-6, check_at=450e-9):
    """Settling of the one stretched hold: (time from CLK falling to the last exit from the band, error at check_at)."""
    t, v = data["time"], data[signal]
    falls, rises = clock_edges(data, vdd)
    holds = []
    for fall in falls:
        later = rises[rises > fall]
        end = later[0] if len(later) else t[-1]
        holds.append((fall, end))
    stretched = [(fall, end) for fall, end in holds if end - fall >= stretch]
    if not stretched:
        longest = max((end - fall for fall, end in holds), default=0)
        raise MeasureError(f"no hold of {stretch * 1e6:g} us or more (longest {longest * 1e6:.3f} us)")
    if len(stretched) > 1:
        raise MeasureError(f"{len(stretched)} stretched holds; one is expected")
    start, end = stretched[0]
    progress(f"stretched hold {start * 1e6:.4f} to {end * 1e6:.4f} us")

    # Fit final value
    tail = (t >= end - fit) & (t <= end)
    if np.count_nonzero(tail) < 10:
        raise MeasureError(f"{np.count_nonzero(tail)} points in the last {fit * 1e6:g} us of the hold")
    slope, level = np.polyfit(t[tail] - end, v[tail], 1)
    final = lambda when: level + slope * (np.asarray(when) - end)
    residual = np.max(np.abs(v[tail] - final(t[tail])))
    if residual > tolerance:
        raise MeasureError(f"{signal} strays {residual * 1e3:.3f} mV from its line over the last {fit * 1e6:g} us: not settled")

    # Find last exit from band
    search = (t >= start) & (t <= end - fit)
    times, error = t[search], v[search] - final(t[search])
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if not len(outside):
        raise MeasureError(f"{signal} never leaves the {tolerance * 1e3:g} mV band: no step")
    last = outside[-1]
    if last == len(error) - 1:
        raise MeasureError(f"{signal} never enters the {tolerance * 1e3:g} mV band before {(end - fit) * 1e6:.4f} us")
    edge = math.copysign(tolerance, error[last])
    exit_time = times[last] + (edge - error[last]) / (error[last + 1] - error[last]) * (times[last + 1] - times[last])
    step = final(start + check_at) - v[search][0]
    check = float(value_at(t, v, [start + check_at])[0] - final(start + check_at))
    return exit_time - start, check, step


def aliased(frequency, rate):
    """The frequency that a tone appears at when sampled at rate."""
    return abs(frequency - round(frequency / rate) * rate)


def tone_amplitudes(difference, rate, tones, dft):
    """Amplitude of each tone in the sampled difference: DFT bins, or sine, cosine and constant fitted."""
    count = len(difference)
    frequencies = [aliased(frequency, rate) for frequency in tones]
    if dft:
        spectrum = np.fft.rfft(difference)
        amplitudes = []
        for frequency in frequencies:
            place = frequency * count / rate
            if abs(place - round(place)) > 0.01 or round(place) in (0, count / 2):
                raise MeasureError(f"{frequency / 1e3:g} kHz falls at bin {place:.3f} of {count}: not coherent")
            amplitudes.append(2 * abs(spectrum[round(place)]) / count)
        return amplitudes
    index = np.arange(count)
    columns = [np.ones(count)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency / rate * index
        columns += [np.cos(phase), np.sin(phase)]
    design = np.column_stack(columns)
    if np.linalg.cond(design) > FIT_CONDITION:
        raise MeasureError(f"{count} samples cannot tell the tones apart (condition {np.linalg.cond(design):.3g})")
    fitted, *_ = np.linalg.lstsq(design, difference, rcond=None)
    return [float(math.hypot(fitted[1 + 2 * k], fitted[2 + 2 * k])) for k in range(len(frequencies))]


def psrr(tone, count, tones=(10e3, 730e3), level=0.020, signal="out"):
    """Supply rejection of each tone from the held samples (OUT before HOLD falls, or the ADC's) of one run
    with the tones on the supply: the tones and a constant fitted to them (or DFT bins of 100). What the
    samples hold without tones, the known-answer bench's run without them reads at the same settings
    (tone_floor)."""
    if len(tone.adc) < count:
        raise MeasureError(f"{len(tone.adc)} held samples, {count} needed")
    period = np.diff(tone.start[:count])
    if count > 1 and np.ptp(period) > 1e-9:
        raise MeasureError(f"sampling period varies from {period.min() * 1e9:.3f} to {period.max() * 1e9:.3f} ns")
    rate = 1 / np.mean(period)
    held = getattr(tone, signal)[:count]
    if not np.ptp(held):
        raise MeasureError("the held samples are all equal: the run holds no tone")
    dft = count == 100
    amplitudes = tone_amplitudes(held - np.mean(held), rate, tones, dft)
    figures = {"method_dft": int(dft)}
    for frequency, amplitude in zip(tones, amplitudes):
        if amplitude == 0:
            raise MeasureError(f"no trace of the {frequency / 1e3:g} kHz tone")
        name = f"{frequency / 1e3:g}k"
        figures[f"psrr_{name}_db"] = 20 * math.log10(level / amplitude)
        figures[f"tone_{name}_uv"] = amplitude * 1e6
    return figures


def tone_floor(none, count, tones=(10e3, 730e3), signal="out"):
    """Content at each tone frequency of the run without tones alone, by the psrr measure's fit (V)."""
    if len(none.adc) < count:
        raise MeasureError(f"{len(none.adc)} held samples, {count} needed")
    period = np.diff(none.start[:count])
    if count > 1 and np.ptp(period) > 1e-9:
        raise MeasureError(f"sampling period varies from {period.min() * 1e9:.3f} to {period.max() * 1e9:.3f} ns")
    held = getattr(none, signal)[:count]
    return tone_amplitudes(held - np.mean(held), 1 / np.mean(period), tones, count == 100)


def offset_mv(samples, vcm, tolerance=10e-3, signal="out"):
    """Mean held output (or ADC sample) minus the sampled input, with VIN at VCM."""
    if np.max(np.abs(samples.vin - vcm)) > tolerance:
        raise MeasureError(f"VIN reaches {samples.vin.min():.4f} to {samples.vin.max():.4f} V, not VCM {vcm:g} V")
    return float(np.mean(getattr(samples, signal) - samples.vin)) * 1e3


# Droop of the held output: the clock stopped low, the leakage into X integrating on C_F

# The fitted window starts this long after CLK falls, where OUT has settled far under 1 uV
DROOP_FROM = 1e-6
# and lasts at least this long
DROOP_WINDOW = 1e-6
# and ends this long before CLK rises: the edge's first half moves OUT by microvolts
DROOP_BEFORE_EDGE = 10e-9
# A hold phase this long or longer is a stopped clock, not a 1 MHz cycle
STOPPED = 2e-6
# The window's two halves agree within this share of the whole window's slope, or within this
# rate (V/s, equal to uV/us), which moves OUT by 0.05 uV in a 500 ns hold
HALVES_AGREE = 0.05
HALVES_FLOOR = 0.1
# OUT's band about its value at the normal read time, for the longest hold
DROOP_BAND = 0.4e-3
# The two stopped holds are the two ends of the range: this far apart at least
ENDS_APART = 0.4


def hold_phases(data, vdd):
    """(CLK falls, CLK rises) of every hold phase; the hold that the run ends in has rise None."""
    falls, rises = clock_edges(data, vdd)
    phases = []
    for fall in falls:
        later = rises[rises > fall]
        phases.append((float(fall), float(later[0]) if len(later) else None))
    return phases


def read_delay(data, vdd, half=0.5e-6):
    """Time from CLK falling to the normal read, OUT 2 ns before HOLD falls, in the run's 1 MHz holds.

    A 1 MHz hold is one whose CLK stays low for half (within 1 %) and whose HOLD falls before
    the next period would start; all of them must agree within 1 ns.
    """
    t, hold = data["time"], data["hold"]
    hold_falls = crossings(t, hold, vdd / 2, "fall")
    delays = []
    for fall, rise in hold_phases(data, vdd):
        if rise is None or abs(rise - fall - half) > 0.01 * half:
            continue
        after = hold_falls[(hold_falls > fall) & (hold_falls < fall + 2 * half)]
        if len(after):
            delays.append(after[0] - fall)
    if not delays:
        raise MeasureError("no 1 MHz hold phase in which HOLD falls: the normal read time is unknown")
    if np.ptp(delays) > 1e-9:
        raise MeasureError(f"HOLD falls {min(delays) * 1e9:.3f} to {max(delays) * 1e9:.3f} ns after CLK in the 1 MHz holds")
    return float(np.mean(delays)) - OUT_BEFORE_HOLD_FALL


def line_fit(t, v, start, stop):
    """Slope (V/s) and value at start of the least-squares line through v over [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{np.count_nonzero(inside)} points from {start * 1e6:.4f} to {stop * 1e6:.4f} us")
    slope, level = np.polyfit(t[inside] - start, v[inside], 1)
    return float(slope), float(level)


def drift_line(t, v, start, stop):
    """Slope (V/s) and value at start of the straight line fitted to v over [start, stop].

    The slopes fitted to the window's two halves must agree (HALVES_AGREE, HALVES_FLOOR):
    a settling tail or a leakage that changes in the hold bends the line, and that fails.
    """
    if stop - start < DROOP_WINDOW:
        raise MeasureError(f"a window of {(stop - start) * 1e6:.3f} us from {start * 1e6:.4f} us, "
                           f"{DROOP_WINDOW * 1e6:g} us needed")
    slope, level = line_fit(t, v, start, stop)
    middle = (start + stop) / 2
    first, second = line_fit(t, v, start, middle)[0], line_fit(t, v, middle, stop)[0]
    allowed = max(HALVES_AGREE * abs(slope), HALVES_FLOOR)
    progress(f"drift from {start * 1e6:.4f} to {stop * 1e6:.4f} us: {slope:.6g} uV/us, halves {first:.6g} and {second:.6g}")
    if abs(first - second) > allowed:
        raise MeasureError(f"the drift from {start * 1e6:.4f} to {stop * 1e6:.4f} us is not a straight line: its halves "
                           f"read {first:.4g} and {second:.4g} uV/us, more than {allowed:.3g} apart")
    return slope, level


def hold_limit(t, v, fall, read, stop, line, band=DROOP_BAND):
    """Longest hold, from CLK's fall, in which v stays within band of its value at fall + read.

    Where the run leaves the band before stop, that crossing (measured = True); else where the
    fitted line (slope, start, value at start) leaves it (measured = False).
    """
    held = float(value_at(t, v, [fall + read])[0])
    later = (t > fall + read) & (t <= stop)
    times = np.concatenate(([fall + read], t[later]))
    values = np.concatenate(([held], v[later]))
    away = np.flatnonzero(np.abs(values - held) > band)
    if len(away):
        k = away[0]
        edge = held + math.copysign(band, values[k] - held)
        cross = times[k - 1] + (edge - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
        return float(cross - fall), True
    slope, start, level = line
    if slope == 0:
        raise MeasureError(f"no drift at all from {start * 1e6:.4f} us: the hold limit is unbounded")
    when = start + (held + math.copysign(band, slope) - level) / slope
    if when < stop:
        raise MeasureError(f"the fitted line leaves the {band * 1e3:g} mV band at {when * 1e6:.4f} us and the run does not")
    return float(when - fall), False


def droop(data, vdd, after=None, signal="out"):
    """Drift of the held output in the run's two stopped holds, one at each end of the range.

    Figures: each end's drift rate, signed (uV/us, equal to V/s), and the larger magnitude;
    the longest hold from CLK's fall in which OUT stays within DROOP_BAND of its value at the
    normal read time, each end's and the shorter; the droop's share of the gain error in a
    normal hold, the two ends' drift up to the normal read over their held difference (%),
    signed and its magnitude. after: READY's rise (s), before which no window may start.
    """
    t, v = data["time"], data[signal]
    read = read_delay(data, vdd)
    progress(f"normal read {read * 1e9:.2f} ns after CLK falls")
    stopped = [(fall, rise) for fall, rise in hold_phases(data, vdd) if (rise or t[-1]) - fall >= STOPPED]
    if len(stopped) != 2:
        raise MeasureError(f"{len(stopped)} holds of {STOPPED * 1e6:g} us or more; two are expected, one at each end")
    ends = []
    for fall, rise in stopped:
        start, stop = fall + DROOP_FROM, rise - DROOP_BEFORE_EDGE if rise else float(t[-1])
        if after is not None and start <= after:
            raise MeasureError(f"the window from {start * 1e6:.4f} us starts before READY rises at {after * 1e6:.4f} us")
        slope, level = drift_line(t, v, start, stop)
        held = float(value_at(t, v, [fall + read])[0])
        limit, measured = hold_limit(t, v, fall, read, stop, (slope, start, level))
        progress(f"the hold from {fall * 1e6:.4f} us holds {held:.6f} V and stays within {DROOP_BAND * 1e3:g} mV of it "
                 f"for {limit * 1e6:.5g} us, {'measured in the run' if measured else 'from the fitted line'}")
        ends.append((held, slope, limit))
    (low, low_slope, low_limit), (high, high_slope, high_limit) = sorted(ends)
    if high - low < ENDS_APART:
        raise MeasureError(f"the stopped holds hold {low:.4f} and {high:.4f} V: not the two ends of the range")
    share = (high_slope - low_slope) * read / (high - low) * 100
    return {"droop_low_uv_us": low_slope, "droop_high_uv_us": high_slope,
            "droop_uv_us": max(abs(low_slope), abs(high_slope)),
            "hold_max_low_us": low_limit * 1e6, "hold_max_high_us": high_limit * 1e6,
            "hold_max_us": min(low_limit, high_limit) * 1e6,
            "droop_gain_error_pct": share, "droop_gain_error_abs_pct": abs(share)}

# Clear pulses on EN and RST_N (seq_pulse bench's sweep)

SWEEP_UNITS = "abcdef"
SWEEP_PINS = ("en", "rst")
SWEEP_FILE = "seq_pulse_sweep.dat"
# Widths that the sweep must cover on each pin (ns): from and to, and the fine part's step
SWEEP_RANGE = (0.1, 4.0)
SWEEP_FINE = (0.2, 1.0, 0.05)
SWEEP_TOLERANCE = 0.01
# Levels read before each pulse and at the run's end, and CLK low around the pulse (s)
ARMED_BEFORE = 1e-9
CLK_QUIET_AFTER = 5e-9


class ClearPulse(NamedTuple):
    unit: str           # sequencer a to f
    pin: str            # "en" or "rst"
    fall: float         # the pin's falling crossing at VDD/2 (s)
    width: float        # from falling to rising crossing at VDD/2 (s)
    runt: float         # longest stretch of READY above VDD/2 with RUN below it, until the next pulse (s)
    ready_peak: float   # READY's highest level while RUN is below VDD/2, until the next pulse (V)


def sweep_columns(units=SWEEP_UNITS):
    return ("clk",) + tuple(f"{signal}_{unit}" for unit in units
                            for signal in ("en", "rst", "run", "ready", "hold"))


def above(t, v, level):
    """Stretches (start, end) of v above level, ends interpolated linearly; a stretch that the
    run starts or ends inside begins or ends with the run."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    high = v > level
    change = np.flatnonzero(high[:-1] != high[1:])
    v0, v1 = v[change], v[change + 1]
    when = t[change] + (level - v0) / (v1 - v0) * (t[change + 1] - t[change])
    edges = list(when)
    if high[0]:
        edges.insert(0, t[0])
    if high[-1]:
        edges.append(t[-1])
    return list(zip(edges[0::2], edges[1::2]))


def below(t, v, level):
    """Stretches of v below level, as above()."""
    return above(t, -np.asarray(v, float), -level)


def overlap(first, second):
    """Stretches that lie in both lists of sorted, disjoint stretches."""
    both, i, j = [], 0, 0
    while i < len(first) and j < len(second):
        start, end = max(first[i][0], second[j][0]), min(first[i][1], second[j][1])
        if end > start:
            both.append((start, end))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return both


def clear_pulses(data, vdd, units=SWEEP_UNITS):
    """Every low pulse on EN and RST_N after the run's start, with what READY did until the next.

    A pulse must find READY, RUN and HOLD high and CLK low before it, CLK low until after it, and
    the run must end with READY and RUN high again, so that each pulse is one after READY and
    the last one's answer is complete.
    """
    t = data["time"]
    h = vdd / 2
    found = []
    for unit in units:
        ready, run, hold = data[f"ready_{unit}"], data[f"run_{unit}"], data[f"hold_{unit}"]
        pulses = []
        for pin in SWEEP_PINS:
            for start, end in below(t, data[f"{pin}_{unit}"], h):
                if start == t[0]:
                    continue  # held low from power-up: the release, not a pulse
                if end == t[-1]:
                    raise MeasureError(f"{pin.upper()} of unit {unit} falls at {start * 1e6:.4f} us and never rises")
                pulses.append((start, end, pin))
        pulses.sort()
        if not pulses:
            raise MeasureError(f"no pulse on EN or RST_N of unit {unit}")
        runts = overlap(above(t, ready, h), below(t, run, h))
        for k, (start, end, pin) in enumerate(pulses):
            stop = pulses[k + 1][0] if k + 1 < len(pulses) else t[-1]
            name = f"{pin.upper()} pulse of unit {unit} at {start * 1e6:.4f} us"
            before = start - ARMED_BEFORE
            if before < t[0]:
                raise MeasureError(f"{name}: no time before it")
            for signal, level in (("READY", ready), ("RUN", run), ("HOLD", hold)):
                if value_at(t, level, [before])[0] < 0.9 * vdd:
                    raise MeasureError(f"{name}: {signal} not high before it")
            quiet = (t >= before) & (t <= end + CLK_QUIET_AFTER)
            if value_at(t, data["clk"], [before])[0] > 0.1 * vdd or np.max(data["clk"][quiet]) > 0.1 * vdd:
                raise MeasureError(f"{name}: CLK not low from before it to {CLK_QUIET_AFTER * 1e9:g} ns after it")
            inside = [(max(a, start), min(b, stop)) for a, b in runts if b > start and a < stop]
            longest = max((b - a for a, b in inside), default=0.0)
            window = (t >= start) & (t <= stop) & (run < h)
            peak = float(np.max(ready[window])) if np.any(window) else 0.0
            found.append(ClearPulse(unit, pin, start, end - start, longest, peak))
        for signal, level in (("READY", ready), ("RUN", run)):
            if level[-1] < 0.9 * vdd:
                raise MeasureError(f"unit {unit}: {signal} not high again when the run ends")
    return found


def check_sweep(pulses, count, span=SWEEP_RANGE, fine=SWEEP_FINE, tolerance=SWEEP_TOLERANCE):
    """Refuse a sweep that misses widths: count pulses on each pin, from span[0] to span[1] ns,
    and no gap wider than fine[2] ns from fine[0] to fine[1] ns, the ends included."""
    for pin in SWEEP_PINS:
        widths = np.sort([pulse.width * 1e9 for pulse in pulses if pulse.pin == pin])
        name = pin.upper()
        if len(widths) != count:
            raise MeasureError(f"{len(widths)} pulses on {name}, {count} expected")
        if widths[0] > span[0] + tolerance or widths[-1] < span[1] - tolerance:
            raise MeasureError(f"{name} pulses span {widths[0]:.3f} to {widths[-1]:.3f} ns, not {span[0]:g} to {span[1]:g} ns")
        low, high, step = fine
        part = np.concatenate(([low], widths[(widths > low) & (widths < high)], [high]))
        if np.any(np.diff(part) > step + tolerance):
            raise MeasureError(f"{name} pulses leave a gap wider than {step:g} ns between {low:g} and {high:g} ns")


def runt_figures(pulses):
    """The widest pulse that leaves a runt on READY, overall and on each pin, and the longest runt."""
    runts = [pulse for pulse in pulses if pulse.runt > 0]
    figures = {
        "sweep_pulses": len(pulses),
        "runt_pulses": len(runts),
        "runt_pulse_max_ns": max((pulse.width for pulse in runts), default=0.0) * 1e9,
        "runt_ready_max_ns": max((pulse.runt for pulse in pulses), default=0.0) * 1e9,
    }
    for pin in SWEEP_PINS:
        figures[f"runt_pulse_max_{pin}_ns"] = max((pulse.width for pulse in runts if pulse.pin == pin), default=0.0) * 1e9
    return figures


def options(description):
    """Command line shared by the post scripts: the run folder, the supply, READY."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--ready", action="store_true", help="keep only the held samples that end with READY high")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply, V (default $SIGNOFF_VDD)")
    parser.add_argument("--gain", type=int, default=None,
                        help="nominal gain 1, 2 or 4 (default $SIGNOFF_GAIN, the row's parameter, else 1)")
    return parser


def gain_setting(arguments):
    """The nominal gain: --gain, else the deck's parameter as signoff passes it, else 1 (the deck's
    own default)."""
    word = arguments.gain if arguments.gain is not None else os.environ.get("SIGNOFF_GAIN", "1")
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"gain {word!r} is not a number") from None
    if value not in GAINS:
        raise MeasureError(f"gain {word!r} is not one of {GAINS}")
    return int(value)


def setting(arguments):
    """(run folder, supply) from the options or signoff's environment."""
    if not arguments.dir:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    vdd = arguments.vdd
    if vdd is None:
        word = os.environ.get("SIGNOFF_VDD")
        if not word:
            raise MeasureError("no supply: give --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(word)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD={word!r} is not a number") from None
    if not 0.5 < vdd < 5:
        raise MeasureError(f"supply {vdd:g} V is out of range")
    return Path(arguments.dir), vdd


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}", flush=True)


def main(body):
    """Run a post script's body and turn a failed measure into a message and exit status 1."""
    try:
        body()
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).stem}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


# Sampling instant (aperture delay)

# Fit each ramp over the last 200 ns before CLK falls: S1 has tracked for some 40 input time constants
RAMP_FIT = 200e-9
# Refuse a ramp that strays from its line by more than this share of its rise over the fit
RAMP_STRAIGHT = 0.01
# Refuse a rising and a falling ramp whose slopes differ by more than this share
RAMP_MATCH = 0.05
# Look for the sampling phase's edge at S3's gate this long after CLK falls
GATE_WINDOW = 50e-9


def ramp_slope(data, when, fit=RAMP_FIT):
    """Slope (V/s) of VIN at the pin, a line fitted over the fit seconds before when."""
    t, vin = data["time"], data["vin"]
    inside = (t >= when - fit) & (t <= when)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"{np.count_nonzero(inside)} points of VIN in the {fit * 1e9:g} ns before {when * 1e6:.4f} us")
    slope, level = np.polyfit(t[inside] - when, vin[inside], 1)
    stray = float(np.max(np.abs(vin[inside] - (level + slope * (t[inside] - when)))))
    if stray > RAMP_STRAIGHT * abs(slope) * fit:
        raise MeasureError(f"VIN strays {stray * 1e6:.2f} uV from its line before {when * 1e6:.4f} us: not a ramp")
    return float(slope)


def aperture(data, samples, vcm, tolerance=2e-3, least_slope=1e3):
    """Delay from CLK's fall to the effective sampling instant, from one held sample on each ramp.

    On a ramp of slope s through VCM at CLK's fall, a sample taken d seconds after the fall holds
    e = OUT - VIN = offset + s d (VIN at the pin at CLK's fall), so a rising and a falling ramp give
    d = (e_up - e_down) / (s_up - s_down), which is (e_up - e_down) / (2 s) for equal slopes, and
    the offset (s_up e_down - s_down e_up) / (s_up - s_down). A gain error g - 1 adds
    (g - 1) (VIN - VCM) / s: 0.05 % of 2 mV over 25 mV/us is 40 ps, hence the tolerance on VIN.
    Returns (d, offset, s_up, s_down) in s, V and V/s; d is negative for an instant before the fall.
    """
    if len(samples.start) != 2:
        raise MeasureError(f"{len(samples.start)} held samples; one on a rising and one on a falling ramp are needed")
    far = np.abs(samples.vin - vcm)
    if np.max(far) > tolerance:
        raise MeasureError(f"VIN is {samples.vin[np.argmax(far)]:.5f} V at CLK's fall, more than "
                           f"{tolerance * 1e3:g} mV from VCM {vcm:g} V")
    slopes = np.array([ramp_slope(data, when) for when in samples.start])
    if np.min(np.abs(slopes)) < least_slope:
        raise MeasureError(f"VIN slopes of {np.round(slopes / 1e3, 4).tolist()} mV/us: not a ramp")
    if np.sign(slopes[0]) == np.sign(slopes[1]):
        raise MeasureError(f"VIN slopes of {np.round(slopes / 1e3, 4).tolist()} mV/us: one rising and one falling ramp are needed")
    if abs(abs(slopes[0]) - abs(slopes[1])) > RAMP_MATCH * np.max(np.abs(slopes)):
        raise MeasureError(f"rising and falling slopes of {np.round(np.abs(slopes) / 1e3, 4).tolist()} mV/us differ")
    up, down = (0, 1) if slopes[0] > 0 else (1, 0)
    error = samples.out - samples.vin
    span = slopes[up] - slopes[down]
    delay = (error[up] - error[down]) / span
    offset = (slopes[up] * error[down] - slopes[down] * error[up]) / span
    return float(delay), float(offset), float(slopes[up]), float(slopes[down])


def gate_delay(data, net, starts, vdd, direction):
    """Mean time from each CLK fall in starts to net's first crossing of vdd/2 (rise or fall) after it."""
    if net not in data:
        raise MeasureError(f"no column {net} in the data (save and write v({net}))")
    edges = crossings(data["time"], data[net], vdd / 2, direction)
    delays = []
    for start in starts:
        after = edges[(edges >= start) & (edges <= start + GATE_WINDOW)]
        if not len(after):
            raise MeasureError(f"{net} does not {direction} within {GATE_WINDOW * 1e9:g} ns of CLK's fall at {start * 1e6:.4f} us")
        delays.append(after[0] - start)
    return float(np.mean(delays))


# Gain changes from the GAIN pins (modes bench)

# GAIN1 GAIN0 and their gains; 11 keeps the last valid gain
CODE_GAINS = {(0, 0): 1, (0, 1): 2, (1, 0): 4}
GAIN_PINS = ("gain1", "gain0")
# the clock generator's latched selects: group B used (gains 2 and 4), group C used (gain 4)
SELECTS = ("xdut.gb", "xdut.gc")
SELECT_GAINS = {(0, 0): 1, (1, 0): 2, (1, 1): 4}
MODE_SIGNALS = SIGNALS + ("ready",) + GAIN_PINS + SELECTS
# Pin edges closer together than this are one change of the code
CODE_GROUP = 20e-9
# A change closer than this to a rising CLK edge leaves the synchroniser's edge unknown
CODE_EDGE_GUARD = 5e-9
# A READY sample within this of VCM + G (VIN - VCM) for the gain applied has that gain
GAIN_BAND = 2e-3
# Samples whose VIN agrees within this are at one input level
LEVEL_BAND = 1e-3


class CodeChange(NamedTuple):
    time: float      # the change's first pin crossing at VDD/2 (s)
    code: tuple      # (GAIN1, GAIN0) after it
    gain: int        # the gain in force after it: the code's, or the last valid one for 11
    previous: int    # the gain in force before it
    sync: float      # the second rising CLK edge after it, where the synchroniser passes it on (s)


def _level(value, vdd, name, when):
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise MeasureError(f"{name} is {value:.3f} V at {when * 1e6:.4f} us, neither low nor high")


def code_changes(data, vdd):
    """Every change of the GAIN pins' code, with the gain in force after it and its synchronising edge.

    The code before the first change must be valid. A change is synchronised by two flops on CLK's
    rising edge, so it is passed on at the second rising edge after it; a change within
    CODE_EDGE_GUARD of a rising edge is refused, since the flops may take it at either edge.
    """
    t = data["time"]
    _, rises = clock_edges(data, vdd)
    edges = np.sort(np.concatenate([crossings(t, data[pin], vdd / 2, "both") for pin in GAIN_PINS]))
    if not len(edges):
        raise MeasureError("the GAIN pins never change")
    groups = [[edges[0]]]
    for edge in edges[1:]:
        if edge - groups[-1][-1] < CODE_GROUP:
            groups[-1].append(edge)
        else:
            groups.append([edge])

    def code_at(when):
        return tuple(_level(value_at(t, data[pin], [when])[0], vdd, pin.upper(), when) for pin in GAIN_PINS)

    gain = CODE_GAINS.get(code_at(t[0]))
    if gain is None:
        raise MeasureError(f"the GAIN pins start at code {code_at(t[0])}, which has no gain")
    changes = []
    for group in groups:
        first, settled = group[0], group[-1] + CODE_GROUP / 2
        if settled > t[-1]:
            raise MeasureError(f"the GAIN pins change at {first * 1e6:.4f} us, too near the run's end")
        code = code_at(settled)
        near = np.abs(rises - first)
        if len(rises) and np.min(near) < CODE_EDGE_GUARD:
            raise MeasureError(f"the GAIN pins change at {first * 1e6:.4f} us, {np.min(near) * 1e9:.2f} ns from a rising "
                               f"CLK edge: the synchroniser's edge is unknown")
        later = rises[rises > first]
        if len(later) < 2:
            raise MeasureError(f"the change at {first * 1e6:.4f} us has no second rising CLK edge after it")
        new = CODE_GAINS.get(code, gain)
        changes.append(CodeChange(float(first), code, new, gain, float(later[1])))
        gain = new
    return changes


def gains_applied(data, vdd, when):
    """The array's gain from the latched selects GB and GC at each of the times when."""
    t = data["time"]
    found = []
    for moment in when:
        selects = tuple(_level(value_at(t, data[name], [moment])[0], vdd, name, moment) for name in SELECTS)
        if selects not in SELECT_GAINS:
            raise MeasureError(f"selects GB GC = {selects} at {moment * 1e6:.4f} us: no gain")
        found.append(SELECT_GAINS[selects])
    return np.array(found)


def mode_changes(data, vdd, vcm=VCM):
    """Held samples across the run's gain changes: figures, and one line a change for the log.

    A held sample is marked ready when READY is high as HOLD falls, as the ADC converts it. The gain
    applied to a sample is the selects' at its hold's start; a sample whose selects differ at HOLD's
    fall mixes two gains. Figures:
    before_change_mv: the worst |last ready sample before a change's synchronising edge minus the
      mean of the earlier ready samples at the same gain and VIN level since the previous change's
      first ready sample| (that one is judged by after_change_mv, not taken as settled);
    after_change_mv: the worst |first ready sample after a change's synchronising edge minus
      VCM + G (VIN - VCM)| for the gain in force after the change (the last valid gain for 11);
    wrong_gain_samples: ready samples that mix two gains or lie further than GAIN_BAND from
      VCM + G (VIN - VCM) for the gain applied;
    ready_holdoff_cycles: the fewest hold phases between the last ready sample before and the first
      after a change of the gain (none of them ready);
    invalid_ready_samples: ready samples from the synchronising edge of a change into 11 to that of
      the change out of it; invalid_kept_mv: the worst |held sample there minus VCM + G (VIN - VCM)|
      for the gain kept.
    """
    samples = held_samples(data, vdd, least=1)
    t = data["time"]
    marked = value_at(t, data["ready"], samples.hold_fall) > vdd / 2
    applied = gains_applied(data, vdd, samples.start)
    mixed = applied != gains_applied(data, vdd, samples.hold_fall)
    ideal = vcm + applied * (samples.vin - vcm)
    wrong = marked & (mixed | (np.abs(samples.out - ideal) > GAIN_BAND))
    changes = code_changes(data, vdd)
    count = len(samples.start)
    ready = np.flatnonzero(marked)
    if not len(ready):
        raise MeasureError("no held sample is marked ready")

    before_errors, after_errors, holdoffs = [], [], []
    invalid_ready, kept_errors = 0, []
    window_from, settled_from = -np.inf, -np.inf
    for k, change in enumerate(changes):
        following = changes[k + 1].sync if k + 1 < len(changes) else np.inf
        source = "11" if k > 0 and changes[k - 1].code == (1, 1) else f"gain {change.previous}"
        target = f"11 (gain {change.gain} kept)" if change.code == (1, 1) else f"gain {change.gain}"
        name = f"{source} to {target} at {change.time * 1e6:.4f} us"
        line = f"{name}, synchronised at {change.sync * 1e6:.4f} us:"
        earlier = [i for i in ready if samples.start[i] < change.sync]
        later = [i for i in ready if samples.start[i] > change.sync]

        # Last ready sample before the change against its settled value; out of 11, the entry's
        # line has judged it, and a ready sample since counts as one marked while 11 stood
        since = [i for i in earlier if samples.start[i] > window_from]
        if k > 0 and changes[k - 1].code == (1, 1):
            line += f" {len(since)} ready samples since the change into 11"
        elif since:
            last = since[-1]
            same = [i for i in since[:-1] if samples.start[i] > settled_from and applied[i] == applied[last]
                    and abs(samples.vin[i] - samples.vin[last]) < LEVEL_BAND]
            if not same:
                raise MeasureError(f"{name}: no earlier ready sample at the gain and VIN of the last one, "
                                   f"at {samples.start[last] * 1e6:.4f} us, to settle it against")
            settled = float(np.mean(samples.out[same]))
            before_errors.append(abs(samples.out[last] - settled))
            line += (f" last ready sample at {samples.start[last] * 1e6:.4f} us {samples.out[last]:.6f} V, "
                     f"settled {settled:.6f} V (mean of {len(same)})")
        else:
            raise MeasureError(f"{name}: no ready sample before it since the previous change")
        window_from = change.sync

        # First ready sample after it against the gain in force; into 11, none is expected
        after = later[0] if later and samples.start[later[0]] < following else None
        if change.code == (1, 1):
            line += "; the gain kept"
        elif after is not None:
            expected = vcm + change.gain * (samples.vin[after] - vcm)
            after_errors.append(abs(samples.out[after] - expected))
            low = [i for i in range(count) if earlier and samples.start[earlier[-1]] < samples.start[i] < samples.start[after]]
            if change.gain != change.previous:
                holdoffs.append(len(low))
            line += (f"; first ready sample at {samples.start[after] * 1e6:.4f} us {samples.out[after]:.6f} V against "
                     f"{expected:.6f} V, after {len(low)} hold phases with READY low")
            settled_from = samples.start[after]
        else:
            where = "before the next change" if k + 1 < len(changes) else "in the run"
            raise MeasureError(f"{name}: no ready sample after it {where}")

        # Code 11: READY low, the last valid gain kept
        if change.code == (1, 1):
            inside = [i for i in range(count) if change.sync < samples.start[i] < following]
            if not inside:
                raise MeasureError(f"{name}: no hold phase while 11 stands")
            invalid_ready += int(np.sum(marked[inside]))
            kept = vcm + change.gain * (samples.vin[inside] - vcm)
            kept_errors.append(float(np.max(np.abs(samples.out[inside] - kept))))
            line += f"; {len(inside)} hold phases while 11 stands, {int(np.sum(marked[inside]))} of them ready"
        progress(line)

    if not before_errors or not after_errors:
        raise MeasureError("no change with a ready sample on both sides")
    figures = {"changes": len(changes), "ready_samples": len(ready),
               "before_change_mv": max(before_errors) * 1e3,
               "after_change_mv": max(after_errors) * 1e3,
               "wrong_gain_samples": int(np.sum(wrong)),
               "ready_holdoff_cycles": min(holdoffs) if holdoffs else math.nan}
    if kept_errors:
        figures["invalid_ready_samples"] = invalid_ready
        figures["invalid_kept_mv"] = max(kept_errors) * 1e3
    return figures
