"""Sweep-file parsing and gm/ID, delay and R_on tables."""
import csv
import math
import os

import numpy as np

# gm/ID sweep: one device of each length, W = 10 um, VDS = 0.6 V, VSB = 0
GMID_L = [0.15, 0.5, 1.0, 2.0, 4.0]     # um
GMID_W = 10.0                            # um
GMID_VDS = 0.6                           # V
VGS_START, VGS_STOP, VGS_STEP = 0.0, 1.8, 0.005
GMID_ROWS = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
GMID_PARAMS = ["id", "gm", "gds", "vdsat", "cgg", "cgso", "cgdo", "cgbo"]
GMID_COLUMNS = ["L", "vgs", "id_per_w", "gm_id", "gm_gds", "ft", "vdsat", "cgg_per_w"]

# R_on sweep: signal level seen by both sides of the gate
RON_VSTART, RON_VSTOP, RON_VSTEP = 0.4, 1.2, 0.05
RON_ROWS = int(round((RON_VSTOP - RON_VSTART) / RON_VSTEP)) + 1
RON_DV = 1e-3                            # V across the gate

# Delay transient, linearised grid
DLY_TSTEP = 2e-12
DLY_TSTOP = 21e-9
DLY_ROWS = int(round(DLY_TSTOP / DLY_TSTEP)) + 1


class TableError(Exception):
    """A sweep file or table that cannot be used."""


def _err(path, line, msg):
    return TableError(f"{path}:{line}: {msg}" if line else f"{path}: {msg}")


def parse_wrdata(path, columns, rows):
    """Read an ngspice wrdata file (single scale, vector names) into arrays."""
    if not os.path.isfile(path):
        raise _err(path, 0, "sweep file missing")
    with open(path) as f:
        lines = [ln.rstrip("\n") for ln in f]
    lines = [(i + 1, ln.split()) for i, ln in enumerate(lines) if ln.strip()]
    if not lines:
        raise _err(path, 0, "sweep file empty")
    hline, header = lines[0]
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
    return {c: data[:, header.index(c)] for c in [header[0]] + list(columns)}


def _isfloat(x):
    try:
        float(x)
        return True
    except ValueError:
        return False


def dev_vec(inst, model, param):
    return f"@m.{inst}.m{model}[{param}]"


def gmid_rows(data, model):
    """gm/ID table rows from one sweep file holding every length."""
    out = []
    for k, L in enumerate(GMID_L):
        v = {p: np.abs(data[dev_vec(f"xm{k}", model, p)]) for p in GMID_PARAMS}
        vgs = np.abs(data["v-sweep"])
        # total gate capacitance: intrinsic plus overlaps
        cgg = v["cgg"] + v["cgso"] + v["cgdo"] + v["cgbo"]
        for j in range(len(vgs)):
            idd, gm, gds = v["id"][j], v["gm"][j], v["gds"][j]
            if idd <= 0 or gds <= 0 or cgg[j] <= 0:
                continue
            out.append([L, vgs[j], idd / GMID_W, gm / idd, gm / gds,
                        gm / (2 * math.pi * cgg[j]), v["vdsat"][j], cgg[j] / GMID_W])
    return out


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(columns)
        for r in rows:
            w.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in r])


def read_gmid_csv(path):
    """gm/ID table as {L: {column: array}}, checked."""
    if not os.path.isfile(path):
        raise _err(path, 0, "table missing (run sizing/sweep.py)")
    with open(path) as f:
        rd = list(csv.reader(f))
    if not rd or rd[0] != GMID_COLUMNS:
        raise _err(path, 1, f"header is not {','.join(GMID_COLUMNS)}")
    rows = []
    for i, r in enumerate(rd[1:], start=2):
        if len(r) != len(GMID_COLUMNS):
            raise _err(path, i, f"{len(r)} fields, expected {len(GMID_COLUMNS)}")
        try:
            rows.append([float(x) for x in r])
        except ValueError:
            raise _err(path, i, "non-numeric field") from None
    a = np.array(rows) if rows else np.empty((0, len(GMID_COLUMNS)))
    out = {}
    for L in GMID_L:
        sel = a[np.isclose(a[:, 0], L)] if len(a) else a
        if len(sel) < 10:
            raise _err(path, 0, f"L = {L} um has {len(sel)} rows")
        out[L] = {c: sel[:, i] for i, c in enumerate(GMID_COLUMNS)}
    return out


def at_gmid(t, target):
    """Interpolate one length's table at a gm/ID on the branch above its peak."""
    g = t["gm_id"]
    k = int(np.argmax(g))
    if target > g[k]:
        return None
    # gm/ID falls monotonically with VGS above the peak
    gb = g[k:][::-1]
    res = {}
    for c in t:
        res[c] = float(np.interp(target, gb, t[c][k:][::-1]))
    return res


def at_idw(t, idw):
    """Interpolate one length's table at a current density (A/um)."""
    i = t["id_per_w"]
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
