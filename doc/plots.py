"""Datasheet plots from a sign-off run's folders, and pictures of the drawn blocks.

Writes doc/settle.png and doc/transfer.png from the runs under build/signoff/hoksa/spec (make
signoff first; the OTA and the bias are extracted there), and doc/CELL_layout.png from
build/gds/CELL.gds (make layout first). doc/datasheet.py draws the datasheet's plots with the
functions here, from the figures that it reads.
"""
import os
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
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
    arguments = parser.parse_args()
    spec, out = Path(arguments.spec), Path(arguments.out)
    settle_plot(spec, out)
    transfer_plot(spec, out)
    for cell in DRAWN:
        layout_plot(Path(arguments.gds), out, cell)


if __name__ == "__main__":
    main()
