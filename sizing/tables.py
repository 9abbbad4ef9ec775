"""Sweep-file parsing and gm/ID, delay, R_on and channel-noise tables."""
import csv
import math
import os
import re

import numpy as np

# gm/ID sweep: one device of each length, W = 10 um, VDS = 0.6 V, VSB = 0
# 0.7 and 3 um are the OTA's input pair and NMOS mirror lengths, looked up, not interpolated
GMID_L = [0.15, 0.5, 0.7, 1.0, 2.0, 3.0, 4.0]     # um
GMID_W = 10.0                            # um
GMID_VDS = 0.6                           # V
VGS_START, VGS_STOP, VGS_STEP = 0.0, 1.8, 0.005
GMID_ROWS = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
GMID_PARAMS = ["id", "gm", "gds", "vdsat", "cgg", "cgso", "cgdo", "cgbo"]
GMID_COLUMNS = ["L", "vgs", "id_per_w", "gm_id", "gm_gds", "ft", "vdsat", "cgg_per_w"]
GMID_MIN_ROWS = 10                       # a length with fewer rows is no table

# R_on sweep: signal level seen by both sides of the gate
RON_VSTART, RON_VSTOP, RON_VSTEP = 0.4, 1.2, 0.05
RON_ROWS = int(round((RON_VSTOP - RON_VSTART) / RON_VSTEP)) + 1
RON_DV = 1e-3                            # V across the gate

# Channel-noise sweep: the OTA's pair and mirror devices at their cell W/L and current,
# drain current noise into a 0 V source (S_id = 4 k T gamma gm), white part fitted over
# 10 to 40 MHz as S_w + K/f (above the flicker corner, below the pair's fT)
GAMMA_CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_hot": ("ff", 125)}
GAMMA_ROLES = ["pair", "nmirror", "pmirror"]
GAMMA_VDS = 0.5                          # V, saturated, as in the cell's stacks
GAMMA_F = (10e6, 40e6)                   # Hz, first and last noise points
GAMMA_NPTS = 4                           # linear points, 10 20 30 40 MHz
GAMMA_FIT_TOL = 0.01                     # white-plus-1/f fit residual allowed, relative
GAMMA_R = 100e3                          # ohm, known case: 4kT/R through the same probe
GAMMA_R_TOL = 1e-3                       # its error allowed, relative
GAMMA_I_TOL = 1e-3                       # bias current error allowed, relative
GAMMA_COLUMNS = ["corner", "temp", "role", "inst", "model", "w_um", "l_um", "nf", "vds",
                 "id", "vgs", "gm", "gm_id", "sid_white", "gamma", "fc_hz"]
GAMMA_TEXT = ["corner", "role", "inst", "model"]
K_B = 1.380649e-23                       # J/K

# Delay transient, linearised grid
DLY_TSTEP = 2e-12
DLY_TSTOP = 21e-9
DLY_ROWS = int(round(DLY_TSTOP / DLY_TSTEP)) + 1


class TableError(Exception):
    """A sweep file, table or netlist that cannot be used."""


def _err(path, line, msg):
    return TableError(f"{path}:{line}: {msg}" if line else f"{path}: {msg}")


class Sweep(dict):
    """Columns of one wrdata file; .path and .line (source line of each row) for errors."""

    def __init__(self, path, line, cols):
        super().__init__(cols)
        self.path = path
        self.line = line

    def error(self, row, msg):
        return _err(self.path, int(self.line[row]), msg)


def parse_wrdata(path, columns, rows, scale=None, grid=None):
    """Read an ngspice wrdata file (single scale, vector names) into a Sweep.

    columns: vectors that must be in the header; rows: data rows expected;
    scale: name of the first column (v-sweep, time); grid: (first, last) scale values.
    """
    if not os.path.isfile(path):
        raise _err(path, 0, "sweep file missing")
    with open(path) as f:
        lines = [(i + 1, ln.split()) for i, ln in enumerate(f) if ln.strip()]
    if not lines:
        raise _err(path, 0, "sweep file empty")
    hline, header = lines[0]
    if scale is not None and header[0] != scale:
        raise _err(path, hline, f"first column is '{header[0]}', expected '{scale}'")
    for c in columns:
        if c not in header:
            raise _err(path, hline, f"column '{c}' missing from header")
    body = lines[1:]
    if len(body) != rows:
        last = body[-1][0] if body else hline
        raise _err(path, last, f"{len(body)} data rows, expected {rows}")
    data = np.empty((rows, len(header)))
    for k, (ln, fields) in enumerate(body):
        if len(fields) != len(header):
            raise _err(path, ln, f"{len(fields)} fields, expected {len(header)}")
        try:
            data[k] = [float(x) for x in fields]
        except ValueError:
            bad = next(x for x in fields if not _isfloat(x))
            raise _err(path, ln, f"non-numeric field '{bad}'") from None
        if not np.all(np.isfinite(data[k])):
            raise _err(path, ln, "non-finite field")
    if grid is not None:
        for k, want in ((0, grid[0]), (-1, grid[1])):
            if not math.isclose(data[k, 0], want, rel_tol=1e-6, abs_tol=1e-9 * max(1.0, abs(want))):
                raise _err(path, body[k][0], f"{header[0]} = {data[k, 0]:.6g}, expected {want:.6g}")
    line = np.array([ln for ln, _ in body])
    return Sweep(path, line, {c: data[:, header.index(c)] for c in [header[0]] + list(columns)})


def _isfloat(x):
    try:
        float(x)
        return True
    except ValueError:
        return False


def check_log(path):
    """An ngspice batch log with an error line fails (ngspice exits 0 after many errors)."""
    if not os.path.isfile(path):
        raise _err(path, 0, "ngspice log missing")
    with open(path) as f:
        for i, ln in enumerate(f, start=1):
            s = ln.strip().lower()
            if s.startswith("error") or "simulation(s) aborted" in s or "timestep too small" in s:
                raise _err(path, i, ln.strip())


def dev_vec(inst, model, param):
    return f"@m.{inst}.m{model}[{param}]"


def gmid_rows(data, model):
    """gm/ID table rows from one sweep file holding every length."""
    out = []
    vgs = np.abs(data["v-sweep"])
    for k, L in enumerate(GMID_L):
        v = {p: np.abs(data[dev_vec(f"xm{k}", model, p)]) for p in GMID_PARAMS}
        # total gate capacitance: intrinsic plus overlaps
        cgg = v["cgg"] + v["cgso"] + v["cgdo"] + v["cgbo"]
        for j in range(len(vgs)):
            idd, gm, gds = v["id"][j], v["gm"][j], v["gds"][j]
            if idd <= 0 or gm <= 0 or gds <= 0 or cgg[j] <= 0:
                raise data.error(j, f"L = {L} um: id, gm, gds or cgg is zero")
            out.append([L, vgs[j], idd / GMID_W, gm / idd, gm / gds,
                        gm / (2 * math.pi * cgg[j]), v["vdsat"][j], cgg[j] / GMID_W])
    return out


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(columns)
        for r in rows:
            w.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in r])


def _read_table(path, columns):
    """Rows of a CSV table whose first line must be exactly columns."""
    if not os.path.isfile(path):
        raise _err(path, 0, "table missing (run sizing/sweep.py)")
    with open(path, newline="") as f:
        rd = list(csv.reader(f))
    if not rd:
        raise _err(path, 0, "table empty")
    if rd[0] != columns:
        raise _err(path, 1, f"header is not {','.join(columns)}")
    return rd


def read_gmid_csv(path):
    """gm/ID table as {L: {column: array}}, checked."""
    rd = _read_table(path, GMID_COLUMNS)
    rows = []
    for i, r in enumerate(rd[1:], start=2):
        if len(r) != len(GMID_COLUMNS):
            raise _err(path, i, f"{len(r)} fields, expected {len(GMID_COLUMNS)}")
        try:
            x = [float(v) for v in r]
        except ValueError:
            bad = next(v for v in r if not _isfloat(v))
            raise _err(path, i, f"non-numeric field '{bad}'") from None
        if not all(math.isfinite(v) for v in x):
            raise _err(path, i, "non-finite field")
        if not any(math.isclose(x[0], L) for L in GMID_L):
            raise _err(path, i, f"L = {x[0]:g} um is not one of {GMID_L}")
        if x[2] <= 0 or x[3] <= 0:
            raise _err(path, i, "id_per_w and gm_id must be positive")
        if rows and math.isclose(rows[-1][1][0], x[0]) and x[1] <= rows[-1][1][1]:
            raise _err(path, i, f"vgs {x[1]:g} does not rise along L = {x[0]:g} um")
        rows.append((i, x))
    a = np.array([x for _, x in rows]) if rows else np.empty((0, len(GMID_COLUMNS)))
    out = {}
    for L in GMID_L:
        sel = a[np.isclose(a[:, 0], L)]
        if len(sel) < GMID_MIN_ROWS:
            raise _err(path, 0, f"L = {L} um has {len(sel)} rows, expected >= {GMID_MIN_ROWS}")
        out[L] = {c: sel[:, i] for i, c in enumerate(GMID_COLUMNS)}
    return out


def at_gmid(t, target):
    """One length's table at a gm/ID, on the strong-inversion side (highest VGS).

    gm/ID is not monotonic in weak inversion in every model (the pfet at ss, -40 C has a
    bump near |VGS| = 1 V), so the point is the last crossing of target going up in VGS.
    """
    g = t["gm_id"]
    if target > g.max():
        return None
    k = int(np.nonzero(g >= target)[0][-1])
    if k == len(g) - 1:
        return {c: float(t[c][k]) for c in t}
    f = (g[k] - target) / (g[k] - g[k + 1])
    return {c: float(t[c][k] + f * (t[c][k + 1] - t[c][k])) for c in t}


def at_idw(t, idw):
    """One length's table at a current density (A/um), log-interpolated."""
    i = t["id_per_w"]
    if np.any(np.diff(i) <= 0):
        raise TableError("id_per_w does not rise with vgs: table unusable for at_idw")
    if not (i[0] <= idw <= i[-1]):
        return None
    res = {}
    for c in t:
        res[c] = float(np.interp(np.log(idw), np.log(i), t[c]))
    return res


def crossing(t, y, level, rising, after=0.0):
    """First time after `after` at which y crosses level, linearly interpolated."""
    s = (y - level) if rising else (level - y)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))[0]
    if len(idx) == 0:
        return None
    k = idx[0]
    return float(t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k]))


_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (2, 0.15, 14u, 1p)."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(text)
    suf = m.group(2).lower()
    for s in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", ""):
        if suf.startswith(s):
            return float(m.group(1)) * _SCALE[s]
    raise ValueError(text)


def read_instance(path, name):
    """One subcircuit instance of a netlist: {'nodes', 'model', params} with numbers.

    Joins '+' continuation lines; a missing instance or a bad number is an error naming
    the file (and line).
    """
    if not os.path.isfile(path):
        raise _err(path, 0, "netlist missing")
    with open(path) as f:
        raw = f.read().splitlines()
    stmts = []
    for i, ln in enumerate(raw, start=1):
        s = ln.split(";")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and stmts:
            stmts[-1][1].extend(s.lstrip()[1:].split())
        else:
            stmts.append((i, s.split()))
    hits = [(i, tok) for i, tok in stmts if tok[0].lower() == name.lower()]
    if not hits:
        raise _err(path, 0, f"instance {name} not found")
    if len(hits) > 1:
        raise _err(path, hits[1][0], f"instance {name} appears twice")
    i, tok = hits[0]
    pos = [x for x in tok[1:] if "=" not in x]
    if len(pos) < 2:
        raise _err(path, i, f"instance {name} has no model")
    inst = {"nodes": pos[:-1], "model": pos[-1], "line": i}
    for x in tok[1:]:
        if "=" in x:
            k, v = x.split("=", 1)
            try:
                inst[k.lower()] = spice_number(v)
            except ValueError:
                raise _err(path, i, f"{name}: parameter {k} = '{v}' is not a number") from None
    return inst


def instances(path, prefix):
    """Names of the instances whose name starts with prefix, in netlist order."""
    if not os.path.isfile(path):
        raise _err(path, 0, "netlist missing")
    with open(path) as f:
        names = [ln.split()[0] for ln in f if ln.strip() and not ln.lstrip().startswith(("*", "+"))]
    return [n for n in names if n.lower().startswith(prefix.lower())]


def gamma_fit(f, s):
    """White and 1/f parts of a drain-noise spectrum: least squares of S = S_w + K / f.

    Returns (S_w, K, worst relative residual)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    a = np.column_stack([np.ones_like(f), 1 / f])
    (sw, k), *_ = np.linalg.lstsq(a, s, rcond=None)
    res = float(np.max(np.abs(a @ np.array([sw, k]) - s) / s))
    return float(sw), float(k), res


def read_gamma_csv(path):
    """Channel-noise table as {corner: {role: {column: value}}}, checked complete."""
    rd = _read_table(path, GAMMA_COLUMNS)
    out = {}
    for i, r in enumerate(rd[1:], start=2):
        if len(r) != len(GAMMA_COLUMNS):
            raise _err(path, i, f"{len(r)} fields, expected {len(GAMMA_COLUMNS)}")
        row = {}
        for c, v in zip(GAMMA_COLUMNS, r):
            if c in GAMMA_TEXT:
                row[c] = v
                continue
            try:
                row[c] = float(v)
            except ValueError:
                raise _err(path, i, f"non-numeric field '{v}' in column {c}") from None
            if not math.isfinite(row[c]):
                raise _err(path, i, f"non-finite field in column {c}")
        c, role = row["corner"], row["role"]
        if c not in GAMMA_CORNERS:
            raise _err(path, i, f"corner '{c}' is not one of {list(GAMMA_CORNERS)}")
        if role not in GAMMA_ROLES:
            raise _err(path, i, f"role '{role}' is not one of {GAMMA_ROLES}")
        if not math.isclose(row["temp"], GAMMA_CORNERS[c][1]):
            raise _err(path, i, f"temp {row['temp']:g} C is not {c}'s {GAMMA_CORNERS[c][1]} C")
        for k in ("w_um", "l_um", "nf", "id", "gm", "gm_id", "sid_white", "gamma"):
            if row[k] <= 0:
                raise _err(path, i, f"{k} must be positive")
        if role in out.get(c, {}):
            raise _err(path, i, f"{c} {role} appears twice")
        out.setdefault(c, {})[role] = row
    for c in GAMMA_CORNERS:
        for role in GAMMA_ROLES:
            if role not in out.get(c, {}):
                raise _err(path, 0, f"{c} {role} missing")
    return out


# ---- the OTA cell as drawn --------------------------------------------------------

I_BIAS = 5e-6                            # A, bench current into the bias diode
MIM_CA, MIM_DW = 2e-15, 0.15             # cap_mim_m3_1: F/um2 on (w + dw)(l + dw), nominal


def _ratio(a, b, path_a, path_b):
    """Mirror ratio W_a / W_b of two devices of one length (W is the total over fingers)."""
    if not math.isclose(a["l"], b["l"]):
        raise TableError(f"{path_a}:{a['line']}: length differs from {path_b}:{b['line']}, "
                         "so the mirror ratio is not W/W")
    return a["w"] / b["w"]


def ota_cell(ota, bias, sc):
    """Pair, mirror gains, currents, noise devices and C_L of the OTA, bias and SC cells.

    Tail current I_BIAS x W(xm0)/W(xmb1); I_b half of it; A1 = W(xm5)/W(xm3),
    A3 = W(xm6)/W(xm4), NMOS mirror A_n = W(xm8)/W(xm7); C_L the xcl* MIM units of hoksa_sc.
    """
    m = {n: read_instance(ota, n) for n in ("xm0", "xm1", "xm2", "xm3", "xm4", "xm5", "xm6",
                                            "xm7", "xm8")}
    mb1 = read_instance(bias, "xmb1")
    if (m["xm1"]["w"], m["xm1"]["l"]) != (m["xm2"]["w"], m["xm2"]["l"]):
        raise _err(ota, m["xm2"]["line"], "input pair devices differ")
    if (m["xm3"]["w"], m["xm3"]["l"]) != (m["xm4"]["w"], m["xm4"]["l"]):
        raise _err(ota, m["xm4"]["line"], "PMOS diodes differ")
    i_tail = I_BIAS * _ratio(m["xm0"], mb1, ota, bias)
    c_l = 0.0
    for n in instances(sc, "xcl"):
        c = read_instance(sc, n)
        if "cap_mim" not in c["model"]:
            raise _err(sc, c["line"], f"{n} is not a MIM capacitor ({c['model']})")
        c_l += MIM_CA * (c["w"] + MIM_DW) * (c["l"] + MIM_DW)
    if c_l == 0:
        raise _err(sc, 0, "no xcl load capacitor found")
    a1 = _ratio(m["xm5"], m["xm3"], ota, ota)
    a3 = _ratio(m["xm6"], m["xm4"], ota, ota)
    an = _ratio(m["xm8"], m["xm7"], ota, ota)
    i_b = i_tail / 2
    # noise devices: the pair at I_b, the PMOS diode at I_b, the NMOS diode at A1 I_b;
    # the other mirror devices are scaled copies at the same density
    noise_dev = {"pair": (m["xm1"], "xm1", i_b), "pmirror": (m["xm4"], "xm4", i_b),
                 "nmirror": (m["xm7"], "xm7", a1 * i_b)}
    for role, (inst, name, _) in noise_dev.items():
        kind = "pfet" if role == "pmirror" else "nfet"
        if kind + "_01v8" not in inst["model"] or "lvt" in inst["model"]:
            raise _err(ota, inst["line"], f"{name} ({role}) is not a {kind}_01v8")
        for k in ("ad", "as", "pd", "ps"):
            if k not in inst:
                raise _err(ota, inst["line"], f"{name} has no {k}")
    return {"W": m["xm1"]["w"], "L": m["xm1"]["l"], "nf": int(m["xm1"].get("nf", 1)),
            "i_tail": i_tail, "Ib": i_b, "c_l": c_l, "a1": a1, "a3": a3, "an": an,
            "noise_dev": noise_dev}
