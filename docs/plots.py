"""Datasheet plots from a sign-off run's folders: settling at every corner and the held staircase at tt.

Writes docs/settle.png and docs/transfer.png; the figures come from the schematic runs under
build/signoff/hoksa/spec (make signoff first).
"""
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/hoksa/spec")
    parser.add_argument("--out", default="docs")
    arguments = parser.parse_args()
    spec, out = Path(arguments.spec), Path(arguments.out)
    settle_plot(spec, out)
    transfer_plot(spec, out)


if __name__ == "__main__":
    main()
