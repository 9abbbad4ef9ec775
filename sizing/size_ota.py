"""Symmetrical-OTA sizing from large-signal (sinh) settling and the noise budget.

Settling (Enz), slewing then linear, for an OTA whose current saturates at I_slew:
    t = tau ln(sinh B / sinh(B eps)),  B = beta dV_eff Gm / I_slew,  tau = C_out / (beta Gm)
    (B -> 0: the linear t = tau ln(1/eps))
Symmetrical OTA, tail 2 I_b, 1:B PMOS mirrors (inner A1 = B, output A3 = B), 1:1 NMOS mirror:
    Gm = A3 gm1,  I_slew = 2 A3 I_b,  so  Gm / I_slew = (gm/ID)_1 / 2
Noise on the ADC capacitor at 125 C (finding B1), gamma_ota = 2 A3 gamma_1 (1 + eta):
    hold kT gamma_ota / (beta C_out); sample kT gamma_ota / C_phi1 frozen on X, reaching OUT
    times (C_S + C_X)/C_F; kT/C of S3, S2, S1 and the ADC's TG.
    eta sums the mirror devices seen at OUT, each with its measured gamma and gm (gamma.csv):
    eta = [2 A3^2 g_p + (A3^2/A1 + A3)(g_p + g_n)] / (2 A3^2 g_1),  g_k = gamma_k (gm/ID)_k
    (PMOS diodes at I_b, copies at A1 I_b and A3 I_b; NMOS mirror A3/A1 at A1 I_b). The
    textbook value (EKV gamma_n, eta 1 to 1.5) is printed beside it; sizing uses the measured.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables as T  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
K_B = 1.380649e-23          # J/K
Q_E = 1.602176634e-19       # C

# capacitor network (architecture: blocks and budgets)
C_S = 1e-12                 # sampling capacitor
C_F = 1e-12                 # feedback capacitor
C_X = 0.15e-12              # virtual-ground parasitic budget
C_OPAR = 0.15e-12           # OTA output, C_F bottom plate, wires
C_ADC = 0.5e-12             # SAR ADC sampling capacitor
VCM = 0.8                   # signal ground
V_LO, V_HI = 0.4, 1.2       # input and output full scale
ERR = 0.4e-3                # settling error, half an LSB of 0.8 V
T_TARGET = 350e-9           # 450 ns less gap, clock delay, switch turn-on, extraction
T_SLEW = 150e-9             # slew budget: 2 A3 I_b >= C_out dV_eff / T_SLEW
# OTA: NMOS pair with tail 2 I_b, 1:B PMOS mirrors, 1:1 NMOS mirror at B I_b
MIRROR_GAINS = [1.0, 1.5, 2.0, 3.0]
ETA = (1.0, 1.5)            # textbook mirror-to-pair noise ratio range (comparison only)
NOISE_CORNERS = ("ss_hot", "ff_hot")  # the noise row's corners, both 125 C: the worse one sizes
# supply row 80 uA at tt with 8 uA kept in hand, less the bias, IBIAS and clock generator
# (supply bench, first cut: 50.3 uA with the OTA at 40 uA)
SUPPLY_MAX = 72e-6
I_REST = 10.3e-6
I_OTA_MAX = SUPPLY_MAX - I_REST   # (2 + A1 + A3) I_b
T_NOISE = 125.0             # C, noise row
NOISE_LIMIT = 300e-6        # V rms, specification row
NOISE_TARGET = 280e-6       # V rms, schematic target: extraction has moved the figure by 11 uV
# MIM capacitance at the noise corners against typical (noise bench, C_F of 1 pF read as
# 1134 fF at ss_hot, cap high, and 875 fF at ff_hot, cap low)
CAP_SCALE = {"ss_hot": 1.134, "ff_hot": 0.875}
# input pair area and load
AVT_N = 3.4e-3              # V um, per-device VT sigma of nfet_01v8
SIGMA_PAIR = 1.0e-3         # V, pair share of the offset budget
CIN_MAX = 0.12e-12          # pair gate share of C_X (rest ~30 fF: top plates, S3, wire)
CL_GRID = np.arange(0.0, 8.0001e-12, 0.05e-12)   # MIM load at OUT searched
# the cells compared with the sizing
OTA_CELL = os.path.join(ROOT, "cells", "hoksa_ota.spice")
BIAS_CELL = os.path.join(ROOT, "cells", "hoksa_bias.spice")
SC_CELL = os.path.join(ROOT, "cells", "hoksa_sc.spice")


# ---- capacitor network -------------------------------------------------------------

def beta():
    """Hold-phase feedback factor C_F / (C_S + C_F + C_X)."""
    return C_F / (C_S + C_F + C_X)


def c_out(c_l):
    """Hold-phase load at OUT, ADC capacitor connected: C_L + C_o,par + C_F (1 - beta) + C_ADC."""
    return c_l + C_OPAR + C_F * (1 - beta()) + C_ADC


def c_phi1(c_l):
    """Sample-phase load of the unity-gain OTA: C_L, C_o,par, C_X and C_S to B."""
    return c_l + C_OPAR + C_X + C_S


def dv_eff(c_l, vin=V_HI, v_adc=V_LO):
    """Output step left after the hold-phase start, from charge conservation.

    At P2 the bottom plate B steps from VIN to VCM and the ADC capacitor, precharged to
    the opposite full scale, joins OUT, both before the OTA has moved any charge.
    Node X:   (C_S + C_X + C_F) dX - C_F dO = C_S dB
    Node OUT: -C_F dX + (C_F + C_L + C_o,par + C_ADC) dO = -C_ADC (VCM - v_adc)
    """
    d_b = VCM - vin
    a = np.array([[C_S + C_X + C_F, -C_F],
                  [-C_F, C_F + c_l + C_OPAR + C_ADC]])
    rhs = np.array([C_S * d_b, -C_ADC * (VCM - v_adc)])
    _, d_o = np.linalg.solve(a, rhs)
    v_final = VCM + (C_S / C_F) * (vin - VCM)
    return abs(v_final - (VCM + d_o))


# ---- settling ----------------------------------------------------------------------

def t_settle(tau, b, eps):
    """Enz: t = tau ln(sinh B / sinh(B eps)), slewing then linear settling to eps."""
    return tau * math.log(math.sinh(b) / math.sinh(b * eps))


def t_linear(tau, eps):
    """Linear settling: t = tau ln(1/eps)."""
    return tau * math.log(1 / eps)


def b_settle(dv, gm_over_islew):
    """B = beta dV_eff Gm / I_slew."""
    return beta() * dv * gm_over_islew


# ---- noise -------------------------------------------------------------------------

def u_t(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def slope_factor(tab_l, temp_c):
    """n from the weak-inversion peak of gm/ID: (gm/ID)max = 1 / (n U_T)."""
    return 1 / (u_t(temp_c) * float(np.max(tab_l["gm_id"])))


def gamma_n(gmid, n, temp_c):
    """Channel-noise factor (S_id = 4kT gamma gm), EKV interpolation over IC."""
    g = gmid * n * u_t(temp_c)                # normalised gm/ID, 1 in weak inversion
    g = min(g, 0.999)
    ic = ((2 / g - 1) ** 2 - 1) / 4           # from gm n U_T / ID = 2/(1 + sqrt(1 + 4 IC))
    return n * (0.5 + 2 / 3 * ic) / (1 + ic)


def gamma_ota(a3, gam_n, eta):
    """gamma_ota = 2 A3 gamma_n (1 + eta), referred to Gm."""
    return 2 * a3 * gam_n * (1 + eta)


def noise_factor_terms(a1, a3, gmid1, gam, corner):
    """Output noise current of each device group over 4kT I_b, from the measured gamma and gm/ID.

    pair 2 A3^2 g_1; PMOS diodes 2 A3^2 g_p; inner copy (A1 I_b) and NMOS diode (A1 I_b), both
    through the A3/A1 NMOS mirror, (A3^2/A1)(g_p + g_n); output PMOS copy and NMOS device
    (A3 I_b), A3 (g_p + g_n); with g_k = gamma_k (gm/ID)_k. The mirrors keep the cell's gm/ID
    (headroom); the pair's is the design point's.
    """
    g = gam[corner]
    g1 = g["pair"]["gamma"] * gmid1
    gp = g["pmirror"]["gamma"] * g["pmirror"]["gm_id"]
    gn = g["nmirror"]["gamma"] * g["nmirror"]["gm_id"]
    return {"pair": 2 * a3 ** 2 * g1, "PMOS diodes": 2 * a3 ** 2 * gp,
            "inner copy, NMOS diode": (a3 ** 2 / a1) * (gp + gn),
            "output PMOS, NMOS": a3 * (gp + gn)}


def eta_measured(a1, a3, gmid1, gam, corner):
    """Mirror-to-pair noise ratio: the mirror devices' terms over the pair's."""
    terms = noise_factor_terms(a1, a3, gmid1, gam, corner)
    return sum(terms.values()) / terms["pair"] - 1


def gamma_measured(a1, a3, gmid1, gam):
    """gamma_ota from gamma.csv at each noise corner: {corner: (gamma_1, eta, gamma_ota)}."""
    out = {}
    for c in NOISE_CORNERS:
        g1 = gam[c]["pair"]["gamma"]
        eta = eta_measured(a1, a3, gmid1, gam, c)
        out[c] = (g1, eta, gamma_ota(a3, g1, eta))
    return out


def noise_terms(c_l, g_ota, temp_c, k_cap=1.0):
    """Output noise powers (V^2) on the ADC capacitor, each kT/C-type, MIM capacitors times k_cap."""
    kt = K_B * (temp_c + 273.15)
    c_s, c_f, c_adc = k_cap * C_S, k_cap * C_F, k_cap * C_ADC
    b = c_f / (c_s + c_f + C_X)
    g_x = (c_s + C_X) / c_f                   # charge frozen on X reaches OUT times this
    c_hold = k_cap * c_l + C_OPAR + c_f * (1 - b) + c_adc
    c_sample = k_cap * c_l + C_OPAR + C_X + c_s
    return {
        "ota_hold": kt * g_ota / (b * c_hold),
        "ota_sample": kt * g_ota / c_sample * g_x ** 2,
        "S3": kt / (c_s + C_X) * g_x ** 2,    # X's kT/C when S3 opens
        "S2": kt / c_s * (c_s / c_f) ** 2,    # B's kT/C with the VCM source, no loop shaping
        "S1": kt / c_s * (c_s / c_f) ** 2,    # B's kT/C with the VIN source, no loop shaping
        "ADC_TG": kt / c_adc,                 # the ADC's switch, OUT taken as a source
    }


def noise_total(terms):
    return math.sqrt(sum(terms.values()))


# ---- one OTA: equations in order ---------------------------------------------------

def evaluate(c_l, a3, a1, L, w, i_b, tab_l, gam, temp_c=T_NOISE):
    """Settling, slew, supply, offset and noise of one OTA (pair W x L at I_b) from a table."""
    row = T.at_idw(tab_l, i_b / w)
    if row is None:
        raise T.TableError(f"ID/W = {i_b / w * 1e6:.4g} uA/um outside the L = {L} um table")
    gmid = row["gm_id"]
    gm = a3 * gmid * i_b                      # Gm = A3 gm1
    i_slew = 2 * a3 * i_b                     # I_slew = 2 A3 I_b
    dv = dv_eff(c_l)
    eps = ERR / dv
    b = b_settle(dv, gm / i_slew)
    tau = c_out(c_l) / (beta() * gm)
    n = slope_factor(tab_l, temp_c)
    gam_n = gamma_n(gmid, n, temp_c)
    noise = {eta: noise_terms(c_l, gamma_ota(a3, gam_n, eta), temp_c) for eta in ETA}
    meas = gamma_measured(a1, a3, gmid, gam)
    for c, (_, _, g_ota) in meas.items():
        noise[c] = noise_terms(c_l, g_ota, temp_c, CAP_SCALE[c])
    worst = max(NOISE_CORNERS, key=lambda c: noise_total(noise[c]))
    return {
        "c_l": c_l, "a3": a3, "a1": a1, "L": L, "W": w, "Ib": i_b, "gmid": gmid,
        "vgs": row["vgs"], "ft": row["ft"], "Gm": gm, "I_slew": i_slew,
        "I_slew_min": c_out(c_l) * dv / T_SLEW, "I_ota": (2 + a1 + a3) * i_b,
        "dv": dv, "eps": eps, "B": b, "tau": tau,
        "t_sinh": t_settle(tau, b, eps), "t_lin": t_linear(tau, eps),
        "sigma_pair": math.sqrt(2) * AVT_N / math.sqrt(w * L), "c_in": row["cgg_per_w"] * w,
        "n": n, "gamma_n": gam_n, "noise": noise, "gamma_meas": meas, "noise_corner": worst,
        "gamma_ota": meas[worst][2], "noise_worst": noise_total(noise[worst]),
        "noise_textbook": noise_total(noise[ETA[-1]]),
    }


def size_for(c_l, a3, gmid):
    """Inverse of evaluate's settling: Gm and I_b that settle in T_TARGET at this gm/ID."""
    dv = dv_eff(c_l)
    eps = ERR / dv
    b = b_settle(dv, gmid / 2)                # Gm / I_slew = (gm/ID)_1 / 2
    tau = T_TARGET / math.log(math.sinh(b) / math.sinh(b * eps))
    gm = c_out(c_l) / (beta() * tau)          # tau = C_out / (beta Gm)
    return gm, gm / (a3 * gmid)               # I_b = Gm / (A3 gm/ID)


def wl_offset():
    """Pair area that meets its offset share: sqrt(2) A_VT / sqrt(W L) = SIGMA_PAIR."""
    return 2 * (AVT_N / SIGMA_PAIR) ** 2


def solve_pair(c_l, b, tab_l, L, gam):
    """Pair of area wl_offset() at length L: the gm/ID at which I_b / W meets the table."""
    w = wl_offset() / L
    g_peak = float(np.max(tab_l["gm_id"]))

    def f(g):
        row = T.at_gmid(tab_l, g)
        return size_for(c_l, b, g)[1] / w - row["id_per_w"]

    lo, hi = 3.0, g_peak - 0.05
    if f(lo) > 0 or f(hi) < 0:
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if f(mid) > 0:
            hi = mid
        else:
            lo = mid
    g = 0.5 * (lo + hi)
    return evaluate(c_l, b, b, L, w, size_for(c_l, b, g)[1], tab_l, gam)


def feasible(p, i_max=I_OTA_MAX):
    return (p["I_ota"] <= i_max and p["I_slew"] >= p["I_slew_min"]
            and p["sigma_pair"] <= SIGMA_PAIR * 1.001 and p["c_in"] <= CIN_MAX)


def best_point(c_l, b, tab, gam, i_max=I_OTA_MAX):
    """Lowest-current pair length, area from offset, current from settling."""
    best = None
    for L in T.GMID_L:
        p = solve_pair(c_l, b, tab[L], L, gam)
        if p is not None and feasible(p, i_max) and (best is None or p["Ib"] < best["Ib"]):
            best = p
    return best


def smallest_load(b, tab, gam, noise_max, i_max=I_OTA_MAX):
    """Smallest C_L on the grid whose OTA meets settling, slew, offset, C_X, noise and i_max."""
    for c_l in CL_GRID:
        p = best_point(c_l, b, tab, gam, i_max)
        if p is not None and p["noise_worst"] <= noise_max:
            return p
    return None


# ---- the cells as drawn in the netlists --------------------------------------------

def cell_design():
    """Pair, mirror gains, tail current and C_L of cells/hoksa_ota.spice and hoksa_sc.spice."""
    cell = T.ota_cell(OTA_CELL, BIAS_CELL, SC_CELL)
    if not math.isclose(cell["an"] * cell["a1"], cell["a3"]):
        xm8 = T.read_instance(OTA_CELL, "xm8")
        raise T.TableError(f"{OTA_CELL}:{xm8['line']}: NMOS mirror {cell['an']:g} is not "
                           f"A3/A1 = {cell['a3']/cell['a1']:g}, so the OTA is unbalanced")
    return cell


# ---- mirror gain B -----------------------------------------------------------------

def mirror_gain_row(b, cell, hot, gam, noise_max):
    """The cell's pair and I_b with 1:B PMOS mirrors: the smallest C_L that meets the noise."""
    for c_l in CL_GRID:
        p = evaluate(c_l, b, b, cell["L"], cell["W"], cell["Ib"], hot[cell["L"]], gam)
        if p["noise_worst"] <= noise_max:
            p["feasible"] = p["I_ota"] <= I_OTA_MAX and p["I_slew"] >= p["I_slew_min"]
            return p
    return {"a3": b, "c_l": None, "feasible": False}


def print_mirror_gains(table, cell, gam, noise_max):
    """Print the B table side by side; return the row chosen: least settling within the supply."""
    print(f"mirror gain B (1:B PMOS mirrors, 1:1 NMOS mirror at B I_b): the cell's pair "
          f"{cell['W']:g}/{cell['L']:g} at I_b = {cell['Ib']*1e6:.1f} uA, every device at its "
          f"density,\n  the smallest C_L for {noise_max*1e6:.0f} uV, ss_hot settling; OTA share "
          f"{I_OTA_MAX*1e6:.1f} uA of the {SUPPLY_MAX*1e6:.0f} uA kept under the supply row")
    rows = [r for r in table if r["c_l"] is not None]
    if not rows:
        return None
    corner = max(NOISE_CORNERS, key=lambda c: max(noise_total(r["noise"][c]) for r in rows))
    print(f"  noise factor terms at {corner}, output noise current over 4kT I_b "
          "(g_k = gamma_k gm/ID_k, gamma.csv):")
    names = list(noise_factor_terms(1, 1, rows[0]["gmid"], gam, corner))
    print(f"  {'B':>4} " + " ".join(f"{n:>22}" for n in names) + f" {'eta':>5} {'gam_ota':>7}")
    for r in rows:
        terms = noise_factor_terms(r["a1"], r["a3"], r["gmid"], gam, corner)
        _, eta, g_ota = r["gamma_meas"][corner]
        print(f"  {r['a3']:4.1f} " + " ".join(f"{terms[n]:22.1f}" for n in names)
              + f" {eta:5.2f} {g_ota:7.2f}")
    fields = [("C_L pF", lambda r: r["c_l"] * 1e12, "{:.2f}"),
              ("C_out pF", lambda r: c_out(r["c_l"]) * 1e12, "{:.2f}"),
              ("Gm uA/V", lambda r: r["Gm"] * 1e6, "{:.0f}"),
              ("I_slew uA", lambda r: r["I_slew"] * 1e6, "{:.0f}"),
              ("B sinh", lambda r: r["B"], "{:.2f}"),
              ("tau ns", lambda r: r["tau"] * 1e9, "{:.1f}"),
              ("t sinh ns", lambda r: r["t_sinh"] * 1e9, "{:.0f}"),
              ("t lin ns", lambda r: r["t_lin"] * 1e9, "{:.0f}"),
              ("noise uV", lambda r: r["noise_worst"] * 1e6, "{:.0f}"),
              ("I_ota uA", lambda r: r["I_ota"] * 1e6, "{:.0f}"),
              ("supply uA", lambda r: (r["I_ota"] + I_REST) * 1e6, "{:.0f}")]
    print(f"  {'B':>4} " + " ".join(f"{n:>9}" for n, _, _ in fields))
    fits = [r for r in rows if r["feasible"]]
    chosen = min(fits, key=lambda r: r["t_sinh"]) if fits else None
    for r in table:
        if r["c_l"] is None:
            print(f"  {r['a3']:4.1f}  none up to C_L = {CL_GRID[-1]*1e12:.2f} pF")
            continue
        marks = [m for m, hit in (("chosen", r is chosen), ("cell", math.isclose(r["a3"], cell["a3"])),
                                  ("over the supply", r["I_ota"] > I_OTA_MAX)) if hit]
        print(f"  {r['a3']:4.1f} " + " ".join(f"{f.format(fn(r)):>9}" for _, fn, f in fields)
              + ("  <- " + ", ".join(marks) if marks else ""))
    if chosen is not None:
        print(f"  chosen: B = {chosen['a3']:g}, the least settling time within the OTA share\n")
    return chosen


# ---- report ------------------------------------------------------------------------

def corner_settling(p, tabs, gam):
    """Same devices and current at tt and ss_cold (VSB = 0): gm/ID, B, t, tail drain."""
    return {c: evaluate(p["c_l"], p["a3"], p["a1"], p["L"], p["W"], p["Ib"], tabs[c][p["L"]], gam)
            for c in ("tt", "ss_cold")}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tables", default="build/sizing")
    ap.add_argument("--noise-max", type=float, default=NOISE_TARGET, help="V rms for the C_L search")
    a = ap.parse_args()
    try:
        tabs = {c: T.read_gmid_csv(os.path.join(a.tables, f"gmid_nfet_{c}.csv"))
                for c in ("ss_hot", "tt", "ss_cold")}
        gam = T.read_gamma_csv(os.path.join(a.tables, "gamma.csv"))
        cell = cell_design()
    except T.TableError as e:
        sys.exit(f"size_ota: {e}")
    hot = tabs["ss_hot"]
    b_fb = beta()
    print(f"size_ota: beta = {b_fb:.4f}, C_out = C_L + {c_out(0)*1e12:.3f} pF, "
          f"C_phi1 = C_L + {c_phi1(0)*1e12:.3f} pF")
    print(f"  dV_eff (charge conservation) = {dv_eff(0):.3f} V at C_L = 0, "
          f"{dv_eff(1e-12):.3f} V at 1 pF; target {T_TARGET*1e9:.0f} ns at ss_hot")
    print(f"  pair area from offset: W L = {wl_offset():.1f} um2 for {SIGMA_PAIR*1e3:.1f} mV")
    print(f"  noise at {T_NOISE:.0f} C with the measured gamma (gamma.csv, worse of "
          f"{' and '.join(NOISE_CORNERS)}), C_L searched against "
          f"{a.noise_max*1e6:.0f} uV (limit {NOISE_LIMIT*1e6:.0f} uV)")
    print("  measured channel-noise factor, S_id = 4kT gamma gm (white part, VDS = "
          f"{T.GAMMA_VDS} V):")
    for c in T.GAMMA_CORNERS:
        print(f"    {c:7} " + ", ".join(
            f"{r} {gam[c][r]['w_um']:g}/{gam[c][r]['l_um']:g} gamma {gam[c][r]['gamma']:.2f} "
            f"at gm/ID {gam[c][r]['gm_id']:.1f}" for r in T.GAMMA_ROLES))
    print()

    try:
        if not any(math.isclose(cell["L"], L) for L in T.GMID_L):
            raise T.TableError(f"{OTA_CELL}: pair L = {cell['L']:g} um is not a table length "
                               f"{T.GMID_L}")
        cell["L"] = next(L for L in T.GMID_L if math.isclose(cell["L"], L))
        table = [mirror_gain_row(b, cell, hot, gam, a.noise_max) for b in MIRROR_GAINS]
    except T.TableError as e:
        sys.exit(f"size_ota: {e}")
    chosen = print_mirror_gains(table, cell, gam, a.noise_max)
    if chosen is None:
        sys.exit(f"size_ota: no mirror gain in {MIRROR_GAINS} meets the {a.noise_max*1e6:.0f} uV "
                 f"noise target with C_L up to {CL_GRID[-1]*1e12:.2f} pF within the "
                 f"{I_OTA_MAX*1e6:.1f} uA OTA share")

    # size the pair afresh at the chosen gain, for comparison with the cell
    try:
        p = smallest_load(chosen["a3"], hot, gam, a.noise_max)
        if p is None:
            sys.exit(f"size_ota: no pair sizing at B = {chosen['a3']:g} meets the noise target "
                     f"within the {I_OTA_MAX*1e6:.1f} uA OTA share")
        q = evaluate(cell["c_l"], cell["a3"], cell["a1"], cell["L"], cell["W"], cell["Ib"],
                     hot[cell["L"]], gam)
        pc, qc = corner_settling(p, tabs, gam), corner_settling(q, tabs, gam)
    except T.TableError as e:
        sys.exit(f"size_ota: {e}")

    # linear estimate: the Gm that t = tau ln(1/eps) would have chosen
    def gm_lin(r):
        return c_out(r["c_l"]) * math.log(1 / r["eps"]) / (b_fb * T_TARGET)

    print("sized against cells (ss_hot unless named; cell: cells/hoksa_ota.spice, C_L of hoksa_sc)")
    rows = [
        ("C_L pF", lambda r: r["c_l"] * 1e12, "{:.2f}"),
        ("C_out pF", lambda r: c_out(r["c_l"]) * 1e12, "{:.3f}"),
        ("C_phi1 pF", lambda r: c_phi1(r["c_l"]) * 1e12, "{:.3f}"),
        ("A1", lambda r: r["a1"], "{:.2f}"),
        ("A3 (mirror gain B)", lambda r: r["a3"], "{:.2f}"),
        ("pair W um", lambda r: r["W"], "{:.1f}"),
        ("pair L um", lambda r: r["L"], "{:.2f}"),
        ("I_b uA", lambda r: r["Ib"] * 1e6, "{:.2f}"),
        ("tail 2 I_b uA", lambda r: 2 * r["Ib"] * 1e6, "{:.2f}"),
        ("gm/ID 1/V", lambda r: r["gmid"], "{:.1f}"),
        ("VGS V (VSB = 0)", lambda r: r["vgs"], "{:.3f}"),
        ("gm1 uA/V", lambda r: r["gmid"] * r["Ib"] * 1e6, "{:.1f}"),
        ("Gm = A3 gm1 uA/V", lambda r: r["Gm"] * 1e6, "{:.1f}"),
        ("Gm, linear sizing uA/V", gm_lin, None),
        ("I_slew = 2 A3 I_b uA", lambda r: r["I_slew"] * 1e6, "{:.1f}"),
        ("I_slew needed uA", lambda r: r["I_slew_min"] * 1e6, "{:.1f}"),
        ("OTA (2+A1+A3) I_b uA", lambda r: r["I_ota"] * 1e6, "{:.1f}"),
        ("dV_eff V", lambda r: r["dv"], "{:.3f}"),
        ("eps", lambda r: r["eps"], "{:.3e}"),
        ("B = beta dV Gm/I_slew", lambda r: r["B"], "{:.3f}"),
        ("tau ns", lambda r: r["tau"] * 1e9, "{:.1f}"),
        ("t sinh ns", lambda r: r["t_sinh"] * 1e9, "{:.0f}"),
        ("t sinh / tau", lambda r: r["t_sinh"] / r["tau"], "{:.2f}"),
        ("t linear ns", lambda r: r["t_lin"] * 1e9, "{:.0f}"),
        ("t linear / tau", lambda r: r["t_lin"] / r["tau"], "{:.2f}"),
        ("pair sigma(dVT) mV", lambda r: r["sigma_pair"] * 1e3, "{:.2f}"),
        ("pair gate C fF", lambda r: r["c_in"] * 1e15, "{:.0f}"),
    ]
    print(f"  {'':24} {'sized':>10} {'cell':>10}   (cell pair nf = {cell['nf']}, "
          f"tail {cell['i_tail']*1e6:.1f} uA from NBIAS)")
    for name, fn, fmt in rows:
        if fmt is None:
            fmt = "{:.1f}"
            print(f"  {name:24} {fmt.format(fn(p)*1e6):>10} {fmt.format(fn(q)*1e6):>10}")
            continue
        print(f"  {name:24} {fmt.format(fn(p)):>10} {fmt.format(fn(q)):>10}")
    for c in ("tt", "ss_cold"):
        for label, fn in ((f"{c} gm/ID", lambda r: f"{r['gmid']:.1f}"),
                          (f"{c} B", lambda r: f"{r['B']:.2f}"),
                          (f"{c} t sinh ns", lambda r: f"{r['t_sinh']*1e9:.0f}"),
                          (f"{c} t linear ns", lambda r: f"{r['t_lin']*1e9:.0f}"),
                          (f"{c} tail drain V", lambda r: f"{VCM - r['vgs']:.3f}")):
            print(f"  {label:24} {fn(pc[c]):>10} {fn(qc[c]):>10}")

    print(f"\nnoise at {T_NOISE:.0f} C on the ADC capacitor, uV rms "
          f"(limit {NOISE_LIMIT*1e6:.0f}, target {NOISE_TARGET*1e6:.0f}); textbook: EKV gamma_n "
          f"(n = {p['n']:.2f} from the ss_hot table) with eta {ETA[0]} to {ETA[-1]}; measured: "
          "gamma.csv, pair and mirror terms summed")
    names = list(noise_terms(0, 1, T_NOISE))
    print(f"  {'':25} {'gam_1':>5} {'eta':>5} {'gam_ota':>7} "
          + " ".join(f"{k:>10}" for k in names) + f" {'total':>6}")
    for label, r in (("sized", p), ("cell", q)):
        for eta in ETA:
            terms = r["noise"][eta]
            print(f"  {label:6} {'textbook eta ' + format(eta, 'g'):18} {r['gamma_n']:5.2f} "
                  f"{eta:5.2f} {gamma_ota(r['a3'], r['gamma_n'], eta):7.2f} "
                  + " ".join(f"{math.sqrt(terms[k])*1e6:10.0f}" for k in names)
                  + f" {noise_total(terms)*1e6:6.0f}")
        for c in NOISE_CORNERS:
            terms = r["noise"][c]
            g1, eta, g_ota = r["gamma_meas"][c]
            mark = "  <- sized with" if c == r["noise_corner"] else ""
            print(f"  {label:6} {'measured ' + c:18} {g1:5.2f} {eta:5.2f} {g_ota:7.2f} "
                  + " ".join(f"{math.sqrt(terms[k])*1e6:10.0f}" for k in names)
                  + f" {noise_total(terms)*1e6:6.0f}{mark}")

    def noise_line(r):
        return (f"noise {r['noise_worst']*1e6:.0f} uV with the measured gamma_ota "
                f"{r['gamma_ota']:.2f} ({r['noise_corner']}; textbook {r['noise_textbook']*1e6:.0f} uV "
                f"with gamma_ota {gamma_ota(r['a3'], r['gamma_n'], ETA[-1]):.2f})")

    print("\nsummary (sized with the measured gamma)")
    print(f"  sized: Gm = {p['Gm']*1e6:.1f} uA/V, I_b = {p['Ib']*1e6:.2f} uA, A3 = {p['a3']:g}, "
          f"C_L = {p['c_l']*1e12:.2f} pF; B = {p['B']:.2f}, tau = {p['tau']*1e9:.1f} ns, "
          f"t sinh {p['t_sinh']*1e9:.0f} ns vs linear {p['t_lin']*1e9:.0f} ns "
          f"(linear sizing: Gm {gm_lin(p)*1e6:.1f} uA/V, {100*(1-gm_lin(p)/p['Gm']):.0f} % low); "
          + noise_line(p))
    print(f"  cell:  Gm = {q['Gm']*1e6:.1f} uA/V, I_b = {q['Ib']*1e6:.2f} uA, A3 = {q['a3']:g}, "
          f"C_L = {q['c_l']*1e12:.2f} pF; B = {q['B']:.2f}, tau = {q['tau']*1e9:.1f} ns, "
          f"t sinh {q['t_sinh']*1e9:.0f} ns vs linear {q['t_lin']*1e9:.0f} ns; " + noise_line(q))


if __name__ == "__main__":
    main()
