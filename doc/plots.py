"""Datasheet plots from a sign-off run's folders, and pictures of the drawn blocks.

Writes doc/settle.png, doc/transfer.png and doc/held_error_gains.png from the runs under
build/signoff/hoksa/spec (make signoff first; the OTA and the bias are extracted there), and
doc/CELL_layout.png from build/gds/CELL.gds (make layout first). The held error at the gains takes
the gain bench's runs at gain 1 (spec/gain/CORNER) and gain 4 (spec/gain/CORNER_gain_4), and at
gain 2 those of a make modes folder given with --modes; without it, or at a corner that it lacks,
the plot says that gain 2 was not run. doc/datasheet.py draws the datasheet's plots with the
functions here, from the figures that it reads.
"""
import os
import argparse
import re
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import measure  # noqa: E402
import post_gain  # noqa: E402
from datasheet import DatasheetError, deck_gain, one_figure, read_figures  # noqa: E402

VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
# the figures of the gain bench that its held samples give again; post.log prints 9 digits
RECOMPUTED = ("function_mv", "error_pct")
RECOMPUTED_TOLERANCE = 1e-4
DRAWN = ("hoksa_ota", "hoksa_bias")
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def source_note(fig, note):
    """Name the run and the view a plot comes from, in its lower left corner."""
    if note:
        fig.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom")


def settle_plot(spec, out, corners=None, note=None):
    """Settling of both full-scale steps at each corner ({name: vdd}) from the settle runs."""
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for ax, edge in zip(axes, ("rise", "fall")):
        for corner, vdd in (corners or VDD).items():
            data = measure.read_wrdata(spec / "settle" / corner / f"settle_{edge}.dat")
            t, v = data["time"], data["adc"]
            start = measure.clock_edges(data, vdd)[0]
            start = start[np.argmax(np.diff(np.append(start, t[-1])))]
            tail = (t > start + 1.3e-6) & (t < start + 2.1e-6)
            final = np.mean(v[tail])
            keep = (t >= start) & (t <= start + 600e-9)
            ax.plot((t[keep] - start) * 1e9, (v[keep] - final) * 1e3, label=corner, lw=1)
        ax.axhspan(-0.4, 0.4, color="0.85")
        ax.axvline(450, color="k", lw=0.8, ls="--")
        ax.set_ylim(-2, 2)
        ax.set_xlabel("time from CLK falling (ns)")
        ax.set_title(f"{edge}, full-scale step")
    axes[0].set_ylabel("ADC capacitor - final value (mV)")
    axes[1].legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.05 if note else 0, 1, 1))
    source_note(fig, note)
    fig.savefig(out / "settle.png", dpi=90)
    plt.close(fig)


def transfer_plot(spec, out):
    data = measure.read_wrdata(spec / "transfer" / "tt" / "transfer.dat")
    t = data["time"] * 1e6
    fig, ax = plt.subplots(figsize=(8, 3.2))
    ax.plot(t, data["vin"], lw=1, label="VIN")
    ax.plot(t, data["out"], lw=1, label="OUT")
    ax.plot(t, data["adc"], lw=1, label="ADC capacitor")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("staircase at tt: OUT holds VIN in each hold phase (CLK low)")
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(out / "transfer.png", dpi=90)
    plt.close(fig)


def held_error_plot(held, out, note=None):
    """Held OUT minus VIN against VIN at each corner: held = {corner: (vin V, held V)}."""
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for corner, (vin, out_v) in held.items():
        order = np.argsort(vin)
        vin, error = np.asarray(vin)[order], (np.asarray(out_v) - np.asarray(vin))[order] * 1e3
        ax.plot(vin, error, marker="o", ms=4, lw=1, label=corner)
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("sampled VIN (V)")
    ax.set_ylabel("held OUT - VIN (mV)")
    ax.set_title("held-sample error over the input range")
    ax.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.05 if note else 0, 1, 1))
    source_note(fig, note)
    fig.savefig(out / "held_error.png", dpi=90)
    plt.close(fig)


class PlotError(Exception):
    """A run folder that a plot needs and that is missing or does not agree with itself."""


def gain_post(config):
    """The gain bench's post line in a sign-off configuration."""
    try:
        benches = {bench.get("name"): bench for bench in tomllib.loads(Path(config).read_text()).get("bench", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{config}: {error}") from None
    if "post" not in benches.get("gain", {}):
        raise PlotError(f"{config}: no gain bench with a post line")
    return benches["gain"]["post"]


def post_arguments(post):
    """benches/post_gain.py's options as the gain bench's post line gives them, so that the held
    samples are read as the bench read them."""
    words = shlex.split(post)
    scripts = [k for k, word in enumerate(words) if Path(word).name == "post_gain.py"]
    if len(scripts) != 1:
        raise PlotError(f"the gain bench's post line {post!r} does not run benches/post_gain.py")
    try:
        return post_gain.parser().parse_args(words[scripts[0] + 1:])
    except SystemExit:
        raise PlotError(f"the gain bench's post line {post!r} has options that post_gain.py does not take") from None


def gain_held(folder, vdd, gain, post, deck="gain"):
    """(VIN V, held error mV) of one gain-bench run, the held error being held OUT minus
    VCM + G (VIN - VCM), and the figures that benches/measure.py's gain gives those samples.

    The samples are read as benches/post_gain.py reads them (post: its options); the run's deck
    must apply the gain (deck=None: a deck from before the GAIN pins, with no gain parameter), and
    the function and gain error recomputed must be those of its post.log.
    """
    expected = gain if deck == "gain" else deck
    # the gain bench of the runs before the GAIN pins printed no function_mv
    recomputed = RECOMPUTED if expected is not None else ("error_pct",)
    try:
        applied = deck_gain(folder)
        if applied != expected:
            raise PlotError(f"{folder}: its deck applies gain {applied if applied is not None else 'none'}, "
                            f"not {expected if expected is not None else 'none'}")
        samples = post_gain.samples_of(folder, vdd, post)
        figures = measure.gain(samples, gain)
        logged = read_figures(folder / "post.log")
        for name in recomputed:
            printed = one_figure(logged, name, folder / "post.log")
            if abs(figures[name] - printed) > RECOMPUTED_TOLERANCE * abs(printed) + 1e-9:
                raise PlotError(f"{folder}: the held samples give {name} {figures[name]:.6g}, post.log {printed:.6g}")
    except DatasheetError as error:
        raise PlotError(str(error)) from None
    error = (samples.out - (measure.VCM + gain * (samples.vin - measure.VCM))) * 1e3
    return samples.vin, error, figures


def gain_folder(spec, corner, gain):
    """The gain bench's run at a corner and gain in a sign-off run: spec/gain/CORNER at gain 1,
    spec/gain/CORNER_gain_G for a row's at = {gain = G} ('signoff sim --at gain=G' writes G.0)."""
    names = [corner] if gain == 1 else [f"{corner}_gain_{gain}", f"{corner}_gain_{gain}.0"]
    found = [spec / "gain" / name for name in names if (spec / "gain" / name).is_dir()]
    if not found:
        raise PlotError(f"{spec / 'gain' / names[0]}: no such folder (the gain bench at gain {gain}, {corner})")
    if len(found) > 1:
        raise PlotError(f"{spec / 'gain'}: two runs at gain {gain}, {corner}: {', '.join(path.name for path in found)}")
    return found[0]


def modes_folders(modes, gain, corners):
    """{corner: folder} of the gain bench's runs at gain under a make modes folder
    (build/modes/gainG/gain.CORNER/spec/gain/CORNER_gain_G.0), each corner at most once."""
    if not Path(modes).is_dir():
        raise PlotError(f"{modes}: no such folder (make modes)")
    found = {}
    for folder in sorted(Path(modes).glob(f"**/spec/gain/*_gain_{gain}*")):
        match = re.fullmatch(rf"(\w+?)_gain_{gain}(?:\.0)?", folder.name)
        if not match or not folder.is_dir():
            continue
        corner = match[1]
        if corner not in corners:
            raise PlotError(f"{folder}: corner {corner} is not one of {', '.join(corners)}")
        if corner in found:
            raise PlotError(f"{modes}: two gain-bench runs at gain {gain}, {corner}: {found[corner]} and {folder}")
        found[corner] = folder
    if not found:
        raise PlotError(f"{modes}: no run of the gain bench at gain {gain}")
    return found


def held_gains(spec, corners, post, modes=None):
    """({gain: {corner: (VIN, held error mV)}}, {gain: why it is missing}) from a sign-off run's
    gain runs at gains 1 and 4, every corner of corners ({name: vdd}) needed, and gain 2 from a
    make modes folder where it has a corner."""
    curves, missing = {}, {}
    for gain in (1, 4):
        curves[gain] = {}
        for corner, vdd in corners.items():
            vin, error, _ = gain_held(gain_folder(spec, corner, gain), vdd, gain, post)
            curves[gain][corner] = (vin, error)
    curves[2] = {}
    if modes is None:
        missing[2] = "not run (make modes)"
    else:
        folders = modes_folders(modes, 2, list(corners))
        for corner, vdd in corners.items():
            if corner in folders:
                vin, error, _ = gain_held(folders[corner], vdd, 2, post)
                curves[2][corner] = (vin, error)
        absent = [corner for corner in corners if corner not in curves[2]]
        if absent:
            missing[2] = f"not run at {', '.join(absent)}"
    return dict(sorted(curves.items())), missing


def held_error_gains_plot(curves, missing, out, note=None):
    """Held OUT minus VCM + G (VIN - VCM) over each gain's input span, a panel a gain:
    curves = {gain: {corner: (VIN V, error mV)}}; missing = {gain: words} for a gain whose
    runs are absent or partial, written in its panel's title and legend."""
    fig, axes = plt.subplots(1, len(curves), figsize=(9, 3.4), sharey=True)
    colours = {corner: f"C{k}" for k, corner in enumerate(VDD)}
    for ax, (gain, found) in zip(np.atleast_1d(axes), curves.items()):
        low, high = measure.VCM - 0.4 / gain, measure.VCM + 0.4 / gain
        for corner, (vin, error) in found.items():
            order = np.argsort(vin)
            ax.plot(np.asarray(vin)[order], np.asarray(error)[order], marker="o", ms=4, lw=1, label=corner,
                    color=colours.get(corner))
        ax.axhline(0, color="k", lw=0.6)
        ax.set_xlim(low - 0.05 / gain, high + 0.05 / gain)
        ax.set_xlabel("sampled VIN (V)")
        ax.set_title(f"gain {gain}: VIN {low:.1f} to {high:.1f} V", fontsize=9)
        if gain in missing and not found:
            ax.text(0.5, 0.5, f"gain {gain}\n" + missing[gain].replace(" (", "\n("), transform=ax.transAxes,
                    ha="center", va="center", fontsize=8, color="0.35")
        elif gain in missing:
            ax.plot([], [], " ", label=missing[gain])
        if found:
            ax.legend(fontsize=7)
    np.atleast_1d(axes)[0].set_ylabel("held OUT - (VCM + G (VIN - VCM)) (mV)", fontsize=8)
    fig.tight_layout(rect=(0, 0.05 if note else 0, 1, 1))
    source_note(fig, note)
    fig.savefig(out / "held_error_gains.png", dpi=90)
    plt.close(fig)


def noise_plot(contributions, totals, out, note=None):
    """Bars of each noise contribution (uV rms) at each corner: contributions = {corner: {name: uV}}."""
    names = list(dict.fromkeys(name for found in contributions.values() for name in found))
    fig, ax = plt.subplots(figsize=(6, 0.9 + 0.32 * len(names) * max(1, len(contributions) / 2)))
    height = 0.8 / len(contributions)
    for k, (corner, found) in enumerate(contributions.items()):
        place = np.arange(len(names)) + k * height
        ax.barh(place, [found.get(name, 0.0) for name in names], height,
                label=f"{corner}: total {totals[corner]:.1f} uV rms")
    ax.set_yticks(np.arange(len(names)) + height * (len(contributions) - 1) / 2, names, fontsize=8)
    ax.invert_yaxis()
    ax.set_xlabel("output noise (uV rms), estimate")
    ax.set_title("noise contributions at 125 C, added in power")
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout(rect=(0, 0.05 if note else 0, 1, 1))
    source_note(fig, note)
    fig.savefig(out / "noise.png", dpi=90)
    plt.close(fig)


def offset_plot(offsets, sigma, corner, out, note=None):
    """Histogram of the mismatch samples' offsets (mV), with the mean and +-sigma marked."""
    offsets = np.asarray(offsets)
    mean = float(np.mean(offsets))
    fig, ax = plt.subplots(figsize=(6, 3.4))
    ax.hist(offsets, bins=np.linspace(mean - 4 * sigma, mean + 4 * sigma, 17), color="0.6", edgecolor="k")
    ax.axvline(mean, color="k", lw=1)
    for side in (-1, 1):
        ax.axvline(mean + side * sigma, color="C3", lw=1, ls="--")
    ax.set_xlabel("held OUT - VIN at VIN = VCM (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"offset of {len(offsets)} mismatch samples at {corner}: sigma {sigma:.3f} mV (dashed)")
    fig.tight_layout(rect=(0, 0.05 if note else 0, 1, 1))
    source_note(fig, note)
    fig.savefig(out / "offset.png", dpi=90)
    plt.close(fig)


def layout_plot(gds, out, cell):
    """Render CELL's GDS with the kit's layer colours."""
    import klayout.lay as lay

    path = gds / f"{cell}.gds"
    if not path.is_file():
        sys.exit(f"plots: {path}: no such file (make layout)")
    view = lay.LayoutView()
    view.load_layout(str(path))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out / f"{cell}_layout.png"), 640, 480)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/hoksa/spec")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--config", default="signoff/hoksa.toml", help="the configuration whose gain bench's post line reads the held samples")
    parser.add_argument("--modes", default=None, help="a make modes folder (build/modes) whose gain-bench runs at gain 2 join the held error at the gains")
    arguments = parser.parse_args()
    spec, out = Path(arguments.spec), Path(arguments.out)
    try:
        curves, missing = held_gains(spec, VDD, post_arguments(gain_post(arguments.config)),
                                     Path(arguments.modes) if arguments.modes else None)
        held_error_gains_plot(curves, missing, out, f"{spec}" + (f"; gain 2 from {arguments.modes}" if arguments.modes else ""))
        settle_plot(spec, out)
        transfer_plot(spec, out)
    except (PlotError, measure.MeasureError) as error:
        sys.exit(f"plots: error: {error}")
    for cell in DRAWN:
        layout_plot(Path(arguments.gds), out, cell)


if __name__ == "__main__":
    main()
