"""gm/ID, inverter-delay and transmission-gate R_on sweeps in ngspice."""
import argparse
import concurrent.futures as cf
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables as T  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")

# gm/ID corners (VDS fixed, so no supply)
GMID_CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ss_cold": ("ss", -40)}
# lock corners: process, VDD, temperature
LOCK_CORNERS = {"tt": ("tt", 1.80, 27), "ss_cold": ("ss", 1.62, -40),
                "ss_hot": ("ss", 1.62, 125), "ff_hot": ("ff", 1.98, 125)}
DEVS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

INV_WN = [0.42, 1.0, 2.0]                # um, clock-generator gate range
INV_CL = [10e-15, 30e-15, 100e-15]       # F, switch-gate and chain loads
TG_SIZES = [(1, 2), (2, 4), (5, 10), (10, 20)]  # W_n/W_p um
TG_LN, TG_LP = 0.15, 0.35                # um; pfet_01v8_lvt has L >= 0.35
RVT_SIZE, RVT_L = (5, 10), 0.15          # regular-threshold comparison
LVT = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
RVT = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def geo(w):
    """Junction geometry of a single-finger device of width w (um)."""
    return f"ad={0.29*w:.4g} as={0.29*w:.4g} pd={2*(w+0.29):.4g} ps={2*(w+0.29):.4g} nf=1"


def head(title, corner, temp):
    return [title, f".lib {LIB} {corner}", f".temp {temp}"]


def gmid_deck(dev, corner, temp, raw):
    model = DEVS[dev]
    sgn = 1 if dev == "nfet" else -1
    d = head(f"gm/ID sweep {dev} {corner} {temp} C", corner, temp)
    d.append("vg g 0 0")
    vecs = []
    for k, L in enumerate(T.GMID_L):
        d.append(f"vd{k} d{k} 0 {sgn*T.GMID_VDS}")
        d.append(f"xm{k} d{k} g 0 0 {model} w={T.GMID_W} l={L} {geo(T.GMID_W)}")
        vecs += [T.dev_vec(f"xm{k}", model, p) for p in T.GMID_PARAMS]
    d += [".control", "set num_threads=1", "save " + " ".join(vecs),
          f"dc vg {T.VGS_START} {sgn*T.VGS_STOP} {sgn*T.VGS_STEP}",
          "set wr_singlescale", "set wr_vecnames",
          f"wrdata {raw} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(d) + "\n"


def inv(name, a, y, wn):
    """Inverter, nfet wn, pfet 2 wn, L = 0.15 um."""
    wp = 2 * wn
    return [f"xn{name} {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {geo(wn)}",
            f"xp{name} {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {geo(wp)}"]


def delay_cases():
    return [(wn, cl) for wn in INV_WN for cl in INV_CL]


def delay_deck(corner, vdd, temp, raw):
    d = head(f"inverter delay {corner} {vdd} V {temp} C", corner, temp)
    d += [f"vdd vdd 0 {vdd}",
          f"vin in 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)"]
    nodes = []
    for k, (wn, cl) in enumerate(delay_cases()):
        # shaping stage of the same size gives the DUT a real edge
        d += inv(f"s{k}", "in", f"a{k}", wn)
        d += inv(f"d{k}", f"a{k}", f"y{k}", wn)
        d.append(f"cl{k} y{k} 0 {cl:.3g}")
        nodes += [f"v(a{k})", f"v(y{k})"]
    d += [".control", "set num_threads=1", "save " + " ".join(nodes),
          f"tran {T.DLY_TSTEP} {T.DLY_TSTOP}",
          f"linearize " + " ".join(nodes),
          "set wr_singlescale", "set wr_vecnames",
          f"wrdata {raw} " + " ".join(nodes), ".endc", ".end"]
    return "\n".join(d) + "\n"


def ron_cases():
    c = [("lvt",) + s for s in TG_SIZES]
    return c + [("rvt",) + RVT_SIZE]


def ron_deck(corner, vdd, temp, raw):
    d = head(f"TG on-resistance {corner} {vdd} V {temp} C", corner, temp)
    d += [f"vdd vdd 0 {vdd}", "vs s 0 0.8"]
    vecs = []
    for k, (kind, wn, wp) in enumerate(ron_cases()):
        nm, pm = LVT if kind == "lvt" else RVT
        lp = TG_LP if kind == "lvt" else RVT_L
        # b sits RON_DV below s: the gate carries RON_DV / R_on
        d.append(f"vb{k} s b{k} {T.RON_DV}")
        d.append(f"xn{k} s vdd b{k} 0 {nm} w={wn} l={TG_LN} {geo(wn)}")
        d.append(f"xp{k} s 0 b{k} vdd {pm} w={wp} l={lp} {geo(wp)}")
        vecs.append(f"vb{k}#branch")
    d += [".control", "set num_threads=1", "save " + " ".join(vecs),
          f"dc vs {T.RON_VSTART} {T.RON_VSTOP} {T.RON_VSTEP}",
          "set wr_singlescale", "set wr_vecnames",
          f"wrdata {raw} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(d) + "\n"


def run(job):
    name, deck, rawdir = job
    sp = os.path.join(rawdir, name + ".sp")
    with open(sp, "w") as f:
        f.write(deck)
    t0 = time.time()
    with open(os.path.join(rawdir, name + ".log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rawdir,
                           stdout=log, stderr=subprocess.STDOUT)
    print(f"  {name}: ngspice exit {r.returncode}, {time.time()-t0:.1f} s", flush=True)
    return name, r.returncode


def gmid_summary(path, dev, corner):
    t = T.read_gmid_csv(path)
    print(f"\n{dev} {corner}: at gm/ID = 10, 15, 20 /V (VDS = {T.GMID_VDS} V)")
    print(f"  {'L um':>5} {'gm/ID':>5} {'ID/W uA/um':>10} {'gm/gds':>7} {'fT GHz':>7} {'Vdsat mV':>8} {'VGS V':>6}")
    for L in T.GMID_L:
        for g in (10, 15, 20):
            p = T.at_gmid(t[L], g)
            if p is None:
                print(f"  {L:5.2f} {g:5d}   (above peak gm/ID {t[L]['gm_id'].max():.1f})")
                continue
            print(f"  {L:5.2f} {g:5d} {p['id_per_w']*1e6:10.3g} {p['gm_gds']:7.1f} "
                  f"{p['ft']/1e9:7.2f} {p['vdsat']*1e3:8.0f} {p['vgs']:6.3f}")


def delay_table(raw, corner, vdd, temp):
    cols = []
    for k in range(len(delay_cases())):
        cols += [f"v(a{k})", f"v(y{k})"]
    d = T.parse_wrdata(raw, cols, T.DLY_ROWS)
    t = d["time"]
    rows = []
    for k, (wn, cl) in enumerate(delay_cases()):
        a, y = d[f"v(a{k})"], d[f"v(y{k})"]
        h, lo, hi = vdd / 2, 0.1 * vdd, 0.9 * vdd
        # a falls first (input rises at 1 ns), y rises; then the reverse
        ta_f = T.crossing(t, a, h, False)
        ty_r = T.crossing(t, y, h, True, ta_f or 0)
        r10 = T.crossing(t, y, lo, True, (ta_f or 0) - 1e-9)
        r90 = T.crossing(t, y, hi, True, (ta_f or 0) - 1e-9)
        ta_r = T.crossing(t, a, h, True, 10e-9)
        ty_f = T.crossing(t, y, h, False, ta_r or 0)
        f90 = T.crossing(t, y, hi, False, (ta_r or 0) - 1e-9)
        f10 = T.crossing(t, y, lo, False, (ta_r or 0) - 1e-9)
        vals = [ta_f, ty_r, r10, r90, ta_r, ty_f, f90, f10]
        if any(v is None for v in vals):
            raise T.TableError(f"{raw}: edge of case wn={wn} cl={cl} not found")
        tplh, tphl = ty_r - ta_f, ty_f - ta_r
        rows.append([corner, vdd, temp, wn, 2 * wn, cl * 1e15, tphl * 1e12, tplh * 1e12,
                     (tphl + tplh) / 2 * 1e12, (r90 - r10) * 1e12, (f10 - f90) * 1e12])
    return rows


def ron_table(raw, corner, vdd, temp):
    cols = [f"vb{k}#branch" for k in range(len(ron_cases()))]
    d = T.parse_wrdata(raw, cols, T.RON_ROWS)
    v = d["v-sweep"]
    rows = []
    for k, (kind, wn, wp) in enumerate(ron_cases()):
        i = np.abs(d[cols[k]])
        if np.any(i <= 0):
            raise T.TableError(f"{raw}: zero current in case {kind} {wn}/{wp}")
        lp = TG_LP if kind == "lvt" else RVT_L
        for vj, ij in zip(v, i):
            rows.append([corner, vdd, temp, kind, wn, wp, TG_LN, lp, round(vj, 3), T.RON_DV / ij])
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/sizing")
    ap.add_argument("--quick", action="store_true", help="ss_hot gm/ID, ss_cold delay and R_on only")
    ap.add_argument("-j", type=int, default=2, help="ngspice processes at once (<= 2)")
    a = ap.parse_args()
    out = a.out
    rawdir = os.path.abspath(os.path.join(out, "raw"))
    os.makedirs(rawdir, exist_ok=True)
    gc = {"ss_hot": GMID_CORNERS["ss_hot"]} if a.quick else GMID_CORNERS
    lc = {"ss_cold": LOCK_CORNERS["ss_cold"]} if a.quick else LOCK_CORNERS

    # build decks
    jobs = []
    for dev in DEVS:
        for c, (p, temp) in gc.items():
            n = f"gmid_{dev}_{c}"
            jobs.append((n, gmid_deck(dev, p, temp, n + ".txt"), rawdir))
    for c, (p, vdd, temp) in lc.items():
        jobs.append((f"delay_{c}", delay_deck(p, vdd, temp, f"delay_{c}.txt"), rawdir))
        jobs.append((f"ron_{c}", ron_deck(p, vdd, temp, f"ron_{c}.txt"), rawdir))

    # run at most two at once
    print(f"sweep: {len(jobs)} ngspice runs, {min(a.j, 2)} at once, in {rawdir}", flush=True)
    t0 = time.time()
    with cf.ThreadPoolExecutor(max_workers=max(1, min(a.j, 2))) as ex:
        res = list(ex.map(run, jobs))
    bad = [n for n, rc in res if rc != 0]
    if bad:
        sys.exit(f"sweep: ngspice failed for {', '.join(bad)} (see {rawdir}/*.log)")
    print(f"sweep: simulations done in {time.time()-t0:.0f} s", flush=True)

    try:
        # gm/ID tables
        for dev, model in DEVS.items():
            for c in gc:
                raw = os.path.join(rawdir, f"gmid_{dev}_{c}.txt")
                cols = [T.dev_vec(f"xm{k}", model, p)
                        for k in range(len(T.GMID_L)) for p in T.GMID_PARAMS]
                rows = T.gmid_rows(T.parse_wrdata(raw, cols, T.GMID_ROWS), model)
                csvp = os.path.join(out, f"gmid_{dev}_{c}.csv")
                T.write_csv(csvp, T.GMID_COLUMNS, rows)
                print(f"wrote {csvp}", flush=True)
                gmid_summary(csvp, dev, c)

        # delay table
        drows = []
        for c, (p, vdd, temp) in lc.items():
            drows += delay_table(os.path.join(rawdir, f"delay_{c}.txt"), c, vdd, temp)
        dcols = ["corner", "vdd", "temp", "wn_um", "wp_um", "cl_ff", "tphl_ps", "tplh_ps",
                 "tpd_ps", "trise_ps", "tfall_ps"]
        T.write_csv(os.path.join(out, "delay.csv"), dcols, drows)
        print(f"\nwrote {os.path.join(out, 'delay.csv')}")
        print("inverter (pfet 2 wn, L 0.15): tpd / 10-90 rise / fall, ps")
        print(f"  {'corner':8} {'wn um':>5} {'CL fF':>5} {'tpd':>6} {'rise':>6} {'fall':>6}")
        for r in drows:
            print(f"  {r[0]:8} {r[3]:5.2f} {r[5]:5.0f} {r[8]:6.0f} {r[9]:6.0f} {r[10]:6.0f}")

        # R_on table
        rrows = []
        for c, (p, vdd, temp) in lc.items():
            rrows += ron_table(os.path.join(rawdir, f"ron_{c}.txt"), c, vdd, temp)
        rcols = ["corner", "vdd", "temp", "kind", "wn_um", "wp_um", "ln_um", "lp_um",
                 "vsig", "ron_ohm"]
        T.write_csv(os.path.join(out, "ron.csv"), rcols, rrows)
        print(f"\nwrote {os.path.join(out, 'ron.csv')}")
        print("TG R_on, kohm (gates at VDD/0; lvt: Ln 0.15 Lp 0.35; rvt: 0.15/0.15)")
        print(f"  {'corner':8} {'kind':4} {'Wn/Wp':>6} {'0.4 V':>7} {'0.8 V':>7} {'1.2 V':>7} {'max':>7} {'at V':>5}")
        for c in lc:
            for (kind, wn, wp) in ron_cases():
                sel = [r for r in rrows if r[0] == c and r[3] == kind and r[4] == wn]
                rv = {r[8]: r[9] for r in sel}
                rmax = max(sel, key=lambda r: r[9])
                print(f"  {c:8} {kind:4} {wn:>2}/{wp:<3} {rv[0.4]/1e3:7.2f} {rv[0.8]/1e3:7.2f} "
                      f"{rv[1.2]/1e3:7.2f} {rmax[9]/1e3:7.2f} {rmax[8]:5.2f}")
    except T.TableError as e:
        sys.exit(f"sweep: {e}")
    print(f"\nsweep: done in {time.time()-t0:.0f} s")


if __name__ == "__main__":
    main()
