"""gm/ID, inverter-delay, transmission-gate R_on and channel-noise sweeps in ngspice."""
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

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SC_CELL = os.path.join(ROOT, "cells", "hoksa_sc.spice")
OTA_CELL = os.path.join(ROOT, "cells", "hoksa_ota.spice")
BIAS_CELL = os.path.join(ROOT, "cells", "hoksa_bias.spice")
# switches of hoksa_sc: name, nfet and pfet instances, R_on limit, levels it is checked at
# (S1 passes VIN, 0.4 to 1.2 V; S2 sits inside the hold loop, R_B C_S <= 3 ns;
# S3 only ever sees X at VCM + Vos, so only 0.8 V)
SWITCHES = [("S1", "xs1n", "xs1p", 10e3, None),
            ("S2", "xs2n", "xs2p", 2e3, None),
            ("S3", "xs3n", "xs3p", 20e3, 0.8)]
# regular-threshold 5/10 um gate of finding L1, for comparison only
RVT_CASE = ("L1_rvt", "sky130_fd_pr__nfet_01v8", 5.0, 0.15, "sky130_fd_pr__pfet_01v8", 10.0, 0.15)
RON_PRINT_V = [0.4, 0.8, 1.2]            # V, levels in ron.csv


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
    """(name, nfet model, Wn, Ln, pfet model, Wp, Lp) of each switch of hoksa_sc, then L1's gate."""
    cases = []
    for name, ni, pi, _, _ in SWITCHES:
        n, p = T.read_instance(SC_CELL, ni), T.read_instance(SC_CELL, pi)
        for inst, kind in ((n, "nfet"), (p, "pfet")):
            if kind not in inst["model"] or inst.get("nf", 1) != 1:
                raise T.TableError(f"{SC_CELL}:{inst['line']}: {name} {kind} is not a "
                                   f"single-finger {kind} ({inst['model']})")
        cases.append((name, n["model"], n["w"], n["l"], p["model"], p["w"], p["l"]))
    return cases + [RVT_CASE]


def ron_deck(corner, vdd, temp, raw):
    d = head(f"TG on-resistance {corner} {vdd} V {temp} C", corner, temp)
    d += [f"vdd vdd 0 {vdd}", "vs s 0 0.8"]
    vecs = []
    for k, (name, nm, wn, ln, pm, wp, lp) in enumerate(ron_cases()):
        # b sits RON_DV below s: the gate carries RON_DV / R_on; gates at VDD and 0,
        # bodies at 0 and VDD as in hoksa_sc
        d.append(f"* {name}")
        d.append(f"vb{k} s b{k} {T.RON_DV}")
        d.append(f"xn{k} s vdd b{k} 0 {nm} w={wn:g} l={ln:g} {geo(wn)}")
        d.append(f"xp{k} s 0 b{k} vdd {pm} w={wp:g} l={lp:g} {geo(wp)}")
        vecs.append(f"vb{k}#branch")
    d += [".control", "set num_threads=1", "save " + " ".join(vecs),
          f"dc vs {T.RON_VSTART} {T.RON_VSTOP} {T.RON_VSTEP}",
          "set wr_singlescale", "set wr_vecnames",
          f"wrdata {raw} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(d) + "\n"


def gamma_deck(corner, temp, cell, name):
    """Drain-current noise of the OTA's noise devices at their cell W/L and current.

    Each device: source and body at 0, drain held at +-GAMMA_VDS through a 0 V probe source,
    gate at the VGS found (dc sweep, meas) for its current; a unit transresistance turns
    the probe current into the noise output, so onoise^2 = S_id in A^2/Hz. A resistor at the
    same temperature through the same probe is the known case, 4kT/R.
    """
    d = head(f"channel-noise sweep {corner} {temp} C", corner, temp)
    d.append(".options sparse")                # KLU breaks .noise
    ctl, opv = [], []
    for k, role in enumerate(T.GAMMA_ROLES):
        inst, _, i_d = cell["noise_dev"][role]
        model = inst["model"]
        sgn = -1 if role == "pmirror" else 1
        nf = int(inst.get("nf", 1))
        d.append(f"* {role}: {model} w={inst['w']:g} l={inst['l']:g} nf={nf} at {i_d*1e6:.4g} uA")
        d.append(f"vd{k} d{k} 0 {sgn*T.GAMMA_VDS}")
        d.append(f"vg{k} g{k} 0 dc 0 ac 1")
        d.append(f"vm{k} d{k} dd{k} 0")
        d.append(f"xm{k} dd{k} g{k} 0 0 {model} w={inst['w']:g} l={inst['l']:g} nf={nf} "
                 f"ad={inst['ad']:g} as={inst['as']:g} pd={inst['pd']:g} ps={inst['ps']:g}")
        d.append(f"h{k} o{k} 0 vm{k} 1")
        # the gate voltage that gives the cell's current (a failed meas fails the op check)
        ctl += [f"dc vg{k} 0 {sgn*1.8} {sgn*0.001}",
                f"meas dc vb{k} find v(g{k}) when i(vm{k})={sgn*i_d:.6g}",
                f"alter vg{k} dc = $&vb{k}"]
        opv += [f"i(vm{k})", f"v(g{k})"] + [T.dev_vec(f"xm{k}", model, p) for p in ("gm", "gds")]
    d += ["* known case: resistor noise 4kT/R through the same probe",
          "vr r 0 dc 0.5 ac 1", "vmr r rr 0", f"rr rr 0 {T.GAMMA_R:g}", "hr or 0 vmr 1"]
    f0, f1 = T.GAMMA_F
    d += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + ctl
    d += ["op", f"wrdata {name}_op.txt " + " ".join(opv)]
    for k in range(len(T.GAMMA_ROLES)):
        d += [f"noise v(o{k}) vg{k} lin {T.GAMMA_NPTS} {f0:g} {f1:g}",
              "setplot previous", f"wrdata {name}_n{k}.txt onoise_spectrum"]
    d += [f"noise v(or) vr lin {T.GAMMA_NPTS} {f0:g} {f1:g}",
          "setplot previous", f"wrdata {name}_nr.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(d) + "\n"


def gamma_rows(rawdir, c, temp, cell):
    """gamma.csv rows of one corner from its op and noise files, each checked."""
    name = f"gamma_{c}"
    kt4 = 4 * T.K_B * (temp + 273.15)
    f0, f1 = T.GAMMA_F
    opcols = []
    for k, role in enumerate(T.GAMMA_ROLES):
        model = cell["noise_dev"][role][0]["model"]
        opcols += [f"i(vm{k})", f"v(g{k})"] + [T.dev_vec(f"xm{k}", model, p) for p in ("gm", "gds")]
    op = T.parse_wrdata(os.path.join(rawdir, name + "_op.txt"), opcols, 1)

    def spectrum(tag):
        sw = T.parse_wrdata(os.path.join(rawdir, f"{name}_{tag}.txt"), ["onoise_spectrum"],
                            T.GAMMA_NPTS, "frequency", (f0, f1))
        return sw["frequency"], sw["onoise_spectrum"] ** 2, sw

    # known case first: a resistor's 4kT/R, white, through the same probe
    fr, sr, swr = spectrum("nr")
    want = kt4 / T.GAMMA_R
    if np.any(np.abs(sr / want - 1) > T.GAMMA_R_TOL):
        raise swr.error(int(np.argmax(np.abs(sr / want - 1))),
                        f"resistor noise {sr.max():.4g} A2/Hz, expected 4kT/R = {want:.4g}")
    rows = []
    for k, role in enumerate(T.GAMMA_ROLES):
        inst, iname, i_d = cell["noise_dev"][role]
        i_op = abs(float(op[f"i(vm{k})"][0]))
        if abs(i_op / i_d - 1) > T.GAMMA_I_TOL:
            raise op.error(0, f"{role} ({iname}) carries {i_op*1e6:.4g} uA, expected "
                              f"{i_d*1e6:.4g} uA (bias search failed)")
        gm = float(op[T.dev_vec(f"xm{k}", inst["model"], "gm")][0])
        if gm <= 0:
            raise op.error(0, f"{role} ({iname}): gm = {gm:g}")
        f, s, sw = spectrum(f"n{k}")
        s_w, kf, res = T.gamma_fit(f, s)
        if res > T.GAMMA_FIT_TOL or s_w <= 0 or kf < 0:
            raise sw.error(0, f"{role} ({iname}): noise is not white plus 1/f over "
                              f"{f0/1e6:g}-{f1/1e6:g} MHz (residual {res:.2%}, S_w {s_w:.3g}, K {kf:.3g})")
        rows.append([c, temp, role, iname, inst["model"], inst["w"], inst["l"],
                     int(inst.get("nf", 1)), T.GAMMA_VDS, i_op, abs(float(op[f"v(g{k})"][0])),
                     gm, gm / i_op, s_w, s_w / (kt4 * gm), kf / s_w])
    return rows


def run(job):
    """One ngspice batch run; the old output goes first, so a run that fails cannot leave it."""
    name, deck, rawdir = job
    sp = os.path.join(rawdir, name + ".sp")
    for f in os.listdir(rawdir):
        if f == name + ".log" or (f.startswith(name) and f.endswith(".txt")
                                  and f[len(name):len(name) + 1] in (".", "_")):
            os.remove(os.path.join(rawdir, f))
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
    d = T.parse_wrdata(raw, cols, T.DLY_ROWS, "time", (0.0, T.DLY_TSTOP))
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
    """R_on of each case over the sweep: {name: (case, levels, ohms)}."""
    cases = ron_cases()
    cols = [f"vb{k}#branch" for k in range(len(cases))]
    d = T.parse_wrdata(raw, cols, T.RON_ROWS, "v-sweep", (T.RON_VSTART, T.RON_VSTOP))
    v = np.round(d["v-sweep"], 6)
    out = {}
    for k, case in enumerate(cases):
        i = np.abs(d[cols[k]])
        if np.any(i <= 0):
            raise d.error(int(np.argmin(i)), f"zero current through {case[0]}")
        out[case[0]] = (case, v, T.RON_DV / i)
    return out


def ron_check(rtab, lc):
    """Rows of ron.csv (0.4, 0.8, 1.2 V and the worst level) and the list of failures."""
    limits = {name: (lim, at) for name, _, _, lim, at in SWITCHES}
    rows, fails = [], []
    for c, (_, vdd, temp) in lc.items():
        for name, (case, v, r) in rtab[c].items():
            _, nm, wn, ln, pm, wp, lp = case
            pick = []
            for x in RON_PRINT_V:
                j = np.nonzero(np.isclose(v, x))[0]
                if len(j) != 1:
                    raise T.TableError(f"R_on sweep of {c} has no point at {x} V")
                pick.append(float(r[j[0]]))
            lim, only = limits.get(name, (None, None))
            # the worst level over the switch's range: the whole sweep, or its one level
            if only is None:
                jw = int(np.argmax(r))
            else:
                jw = int(np.nonzero(np.isclose(v, only))[0][0])
            worst, vw = float(r[jw]), float(v[jw])
            ok = "" if lim is None else ("pass" if worst <= lim else "FAIL")
            if ok == "FAIL":
                fails.append(f"{name} {c}: {worst/1e3:.2f} kohm at {vw:.2f} V > {lim/1e3:g} kohm")
            rows.append([c, vdd, temp, name, nm.replace("sky130_fd_pr__", ""), wn, ln,
                         pm.replace("sky130_fd_pr__", ""), wp, lp] + pick +
                        [worst, vw, "" if lim is None else lim,
                         "" if lim is None else ("0.4-1.2" if only is None else f"{only:g}"), ok])
    return rows, fails


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/sizing")
    ap.add_argument("--quick", action="store_true", help="ss_hot gm/ID, ss_cold delay and R_on only")
    ap.add_argument("-j", type=int, default=2, help="ngspice processes at once (<= 2)")
    a = ap.parse_args()
    out = a.out
    rawdir = os.path.abspath(os.path.join(out, "raw"))
    os.makedirs(rawdir, exist_ok=True)
    # read multi-finger devices as the sign-off runs do (signoff's own setting for sky130):
    # plain ngspice bins nf > 1 by the total width, 1 % off for an nfet w=5 nf=2
    with open(os.path.join(rawdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\n")
    gc = {"ss_hot": GMID_CORNERS["ss_hot"]} if a.quick else GMID_CORNERS
    lc = {"ss_cold": LOCK_CORNERS["ss_cold"]} if a.quick else LOCK_CORNERS

    # build decks (the switch sizes come from cells/hoksa_sc.spice, the noise devices
    # and their current from hoksa_ota and hoksa_bias)
    jobs = []
    try:
        cell = T.ota_cell(OTA_CELL, BIAS_CELL, SC_CELL)
        for c, (p, temp) in T.GAMMA_CORNERS.items():
            jobs.append((f"gamma_{c}", gamma_deck(p, temp, cell, f"gamma_{c}"), rawdir))
        for dev in DEVS:
            for c, (p, temp) in gc.items():
                n = f"gmid_{dev}_{c}"
                jobs.append((n, gmid_deck(dev, p, temp, n + ".txt"), rawdir))
        for c, (p, vdd, temp) in lc.items():
            jobs.append((f"delay_{c}", delay_deck(p, vdd, temp, f"delay_{c}.txt"), rawdir))
            jobs.append((f"ron_{c}", ron_deck(p, vdd, temp, f"ron_{c}.txt"), rawdir))
    except T.TableError as e:
        sys.exit(f"sweep: {e}")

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
        for n, _ in res:
            T.check_log(os.path.join(rawdir, n + ".log"))
        # gm/ID tables
        for dev, model in DEVS.items():
            for c in gc:
                raw = os.path.join(rawdir, f"gmid_{dev}_{c}.txt")
                cols = [T.dev_vec(f"xm{k}", model, p)
                        for k in range(len(T.GMID_L)) for p in T.GMID_PARAMS]
                sgn = 1 if dev == "nfet" else -1
                sw = T.parse_wrdata(raw, cols, T.GMID_ROWS, "v-sweep",
                                    (T.VGS_START, sgn * T.VGS_STOP))
                rows = T.gmid_rows(sw, model)
                csvp = os.path.join(out, f"gmid_{dev}_{c}.csv")
                T.write_csv(csvp, T.GMID_COLUMNS, rows)
                print(f"wrote {csvp}", flush=True)
                gmid_summary(csvp, dev, c)

        # channel-noise factor of the OTA's devices
        grows = []
        for c, (p, temp) in T.GAMMA_CORNERS.items():
            grows += gamma_rows(rawdir, c, temp, cell)
        gpath = os.path.join(out, "gamma.csv")
        T.write_csv(gpath, T.GAMMA_COLUMNS, grows)
        T.read_gamma_csv(gpath)
        print(f"\nwrote {gpath}")
        print(f"channel noise S_id = 4kT gamma gm, white part of {T.GAMMA_F[0]/1e6:g}-"
              f"{T.GAMMA_F[1]/1e6:g} MHz, VDS = {T.GAMMA_VDS} V (known case 4kT/R within "
              f"{T.GAMMA_R_TOL:.1%}); fc: 1/f corner")
        print(f"  {'corner':7} {'role':8} {'device':>16} {'ID uA':>6} {'VGS V':>6} {'gm/ID':>5} "
              f"{'gamma':>6} {'fc MHz':>6}")
        for r in grows:
            dev = f"{r[5]:g}/{r[6]:g} nf {r[7]}"
            print(f"  {r[0]:7} {r[2]:8} {dev:>16} {r[9]*1e6:6.2f} {r[10]:6.3f} {r[12]:5.1f} "
                  f"{r[14]:6.2f} {r[15]/1e6:6.2f}")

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

        # R_on table of hoksa_sc's switches
        rtab = {c: ron_table(os.path.join(rawdir, f"ron_{c}.txt"), c, vdd, temp)
                for c, (p, vdd, temp) in lc.items()}
        rrows, fails = ron_check(rtab, lc)
        vcols = [f"ron_{x:g}".replace(".", "v") + "_ohm" for x in RON_PRINT_V]
        rcols = (["corner", "vdd", "temp", "switch", "nfet", "wn_um", "ln_um", "pfet", "wp_um",
                  "lp_um"] + vcols + ["ron_worst_ohm", "v_worst", "limit_ohm", "checked_at_v",
                                      "result"])
        T.write_csv(os.path.join(out, "ron.csv"), rcols, rrows)
        print(f"\nwrote {os.path.join(out, 'ron.csv')}")
        print("TG R_on, kohm, gates at VDD and 0 (switches of cells/hoksa_sc.spice; "
              "L1_rvt: the regular-threshold 5/10 gate of finding L1)")
        print(f"  {'corner':8} {'switch':7} {'Wn/Ln + Wp/Lp':>18} {'0.4 V':>7} {'0.8 V':>7} "
              f"{'1.2 V':>7} {'worst':>7} {'at V':>5} {'limit':>6} {'checked':>8}")
        for r in rrows:
            size = f"{r[5]:g}/{r[6]:g}+{r[8]:g}/{r[9]:g}"
            lim = f"{r[-3]/1e3:6.0f}" if r[-3] != "" else f"{'-':>6}"
            print(f"  {r[0]:8} {r[3]:7} {size:>18} {r[10]/1e3:7.2f} {r[11]/1e3:7.2f} "
                  f"{r[12]/1e3:7.2f} {r[13]/1e3:7.2f} {r[14]:5.2f} {lim} {r[-2]:>8} {r[-1]}")
        if fails:
            sys.exit("sweep: R_on over its limit: " + "; ".join(fails))
    except T.TableError as e:
        sys.exit(f"sweep: {e}")
    print(f"\nsweep: done in {time.time()-t0:.0f} s")


if __name__ == "__main__":
    main()
