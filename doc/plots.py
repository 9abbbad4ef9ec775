"""Datasheet plots from a sign-off run's folders, and pictures of the drawn blocks.

Writes doc/settle.png and doc/transfer.png from the runs under build/signoff/hoksa/spec (make
signoff first; the OTA and the bias are extracted there), and doc/CELL_layout.png from
build/gds/CELL.gds (make layout first).
"""
import os
import argparse
import sys
from pathlib import Path

import klayout.lay as lay
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
DRAWN = ("hoksa_ota", "hoksa_bias")
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def settle_plot(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, edge in zip(axes, ("rise", "fall")):
        for corner, vdd in VDD.items():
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
    fig.tight_layout()
    fig.savefig(out / "settle.png", dpi=90)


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


def layout_plot(gds, out, cell):
    """Render CELL's GDS with the kit's layer colours."""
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
