"""Symmetrical-OTA sizing from large-signal (sinh) settling and the noise budget."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables as T  # noqa: E402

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
T_SLEW = 150e-9             # slew budget
# OTA: NMOS pair with tail 2 I_b, inner mirror A1, output mirror A3
A1 = 1.0
A3 = 1.5
ETA = (1.0, 1.5)            # mirror-to-pair noise ratio range (headroom-bound gm/ID)
I_OTA_MAX = 40e-6           # (2 + A1 + A3) I_b, supply budget
T_NOISE = 125.0             # C, noise row
NOISE_LIMIT = 300e-6        # V rms, specification row
NOISE_TARGET = 270e-6       # V rms, design target
# input pair area and load
AVT_N = 3.4e-3              # V um, per-device VT sigma of nfet_01v8
SIGMA_PAIR = 1.0e-3         # V, pair share of the offset budget
CIN_MAX = 0.12e-12          # pair gate share of C_X (rest ~30 fF: top plates, S3, wire)
CL_GRID = np.arange(0.5e-12, 2.0001e-12, 0.05e-12)


def beta():
    """Hold-phase feedback factor."""
    return C_F / (C_S + C_F + C_X)


def c_out(c_l):
    """Hold-phase load at OUT, ADC capacitor connected."""
    return c_l + C_OPAR + C_F * (1 - beta()) + C_ADC


def c_phi1(c_l):
    """Sample-phase load of the unity-gain OTA: C_S to B, C_X, C_L, C_o,par."""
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


def t_settle(tau, b, eps):
    """Enz: slewing then linear settling of a tanh-limited OTA."""
    return tau * math.log(math.sinh(b) / math.sinh(b * eps))


def t_linear(tau, eps):
    return tau * math.log(1 / eps)


def u_t(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def gamma_n(gmid, n, temp_c):
    """Channel-noise factor (S_id = 4kT gamma gm), EKV interpolation over IC."""
    g = gmid * n * u_t(temp_c)                # normalised gm/ID, 1 in weak inversion
    g = min(g, 0.999)
    ic = ((2 / g - 1) ** 2 - 1) / 4           # from gm n U_T / ID = 2/(1 + sqrt(1 + 4 IC))
    return n * (0.5 + 2 / 3 * ic) / (1 + ic)


def noise_terms(c_l, gamma_ota, temp_c):
    """Output noise powers (V^2) on the ADC capacitor, each kT/C-type."""
    kt = K_B * (temp_c + 273.15)
    g_x = ((C_S + C_X) / C_F) ** 2            # charge frozen on X reaches OUT
    return {
        "ota_hold": kt * gamma_ota / (beta() * c_out(c_l)),
        "ota_sample": kt * gamma_ota / c_phi1(c_l) * g_x,
        "S3": kt / (C_S + C_X) * g_x,
        "S2": kt / C_S * (C_S / C_F) ** 2,    # no loop shaping: upper bound
        "S1": kt / C_S * (C_S / C_F) ** 2,    # no loop shaping: upper bound
        "ADC_TG": kt / C_ADC,
    }


def noise_total(terms):
    return math.sqrt(sum(terms.values()))


def size_point(c_l, gmid, row):
    """OTA for one load, pair gm/ID and table row (ss_hot), to meet T_TARGET."""
    b_fb = beta()
    dv = dv_eff(c_l)
    eps = ERR / dv
    gm_over_islew = (A3 * gmid) / (2 * A3)    # Gm / I_slew = A3 gm1 / (2 A3 I_b)
    b = b_fb * dv * gm_over_islew
    tau = T_TARGET / math.log(math.sinh(b) / math.sinh(b * eps))
    gm = c_out(c_l) / (b_fb * tau)            # Gm = A3 gm1
    i_b = gm / (A3 * gmid)
    w = i_b / row["id_per_w"]                 # um
    return {
        "c_l": c_l, "dv": dv, "eps": eps, "B": b, "tau": tau, "Gm": gm, "Ib": i_b,
        "gmid": gmid, "W": w, "I_ota": (2 + A1 + A3) * i_b, "I_slew": 2 * A3 * i_b,
        "I_slew_min": c_out(c_l) * dv / T_SLEW,
        "t_lin": t_linear(tau, eps),
        "sigma_pair": math.sqrt(2) * AVT_N / math.sqrt(w * row["L"]),
        "c_in": row["cgg_per_w"] * w, "ft": row["ft"], "vgs": row["vgs"],
        "L": row["L"], "idw": row["id_per_w"],
    }


def feasible(p):
    return (p["I_ota"] <= I_OTA_MAX and p["I_slew"] >= p["I_slew_min"]
            and p["sigma_pair"] <= SIGMA_PAIR * 1.001 and p["c_in"] <= CIN_MAX)


def wl_offset():
    """Pair area that meets its offset share: sqrt(2) A_VT / sqrt(W L) = SIGMA_PAIR."""
    return 2 * (AVT_N / SIGMA_PAIR) ** 2


def solve_pair(c_l, tab_l, L):
    """Pair of area wl_offset() at length L: the gm/ID at which I_b / W meets the table."""
    w = wl_offset() / L
    g_peak = float(np.max(tab_l["gm_id"]))

    def f(g):
        row = T.at_gmid(tab_l, g)
        return size_point(c_l, g, row)["Ib"] / w - row["id_per_w"], row

    lo, hi = 3.0, g_peak - 0.05
    if f(lo)[0] > 0 or f(hi)[0] < 0:
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if f(mid)[0] > 0:
            hi = mid
        else:
            lo = mid
    g = 0.5 * (lo + hi)
    return size_point(c_l, g, f(g)[1])


def best_point(c_l, tab):
    """Lowest-current pair length, area from offset, current from settling."""
    best = None
    for L in T.GMID_L:
        p = solve_pair(c_l, tab[L], L)
        if p is not None and feasible(p) and (best is None or p["Ib"] < best["Ib"]):
            best = p
    return best


def slope_factor(tab_l, temp_c):
    """n from the weak-inversion peak of gm/ID."""
    return 1 / (u_t(temp_c) * float(np.max(tab_l["gm_id"])))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--tables", default="build/sizing")
    ap.add_argument("--noise-max", type=float, default=NOISE_TARGET, help="V rms for the C_L search")
    a = ap.parse_args()
    try:
        tabs = {c: T.read_gmid_csv(os.path.join(a.tables, f"gmid_nfet_{c}.csv"))
                for c in ("ss_hot", "tt", "ss_cold")}
    except T.TableError as e:
        sys.exit(f"size_ota: {e}")
    hot = tabs["ss_hot"]
    b_fb = beta()
    print(f"size_ota: beta = {b_fb:.4f}, C_out = C_L + {c_out(0)*1e12:.3f} pF, "
          f"C_phi1 = C_L + {c_phi1(0)*1e12:.3f} pF")
    print(f"  dV_eff (charge conservation) = {dv_eff(0):.3f} V at C_L = 0, "
          f"{dv_eff(1e-12):.3f} V at 1 pF; target {T_TARGET*1e9:.0f} ns at ss_hot")
    print(f"  noise at {T_NOISE:.0f} C, eta = {ETA[1]} (worst), searched against "
          f"{a.noise_max*1e6:.0f} uV (limit {NOISE_LIMIT*1e6:.0f} uV)\n")

    # search the load: settling first, then noise
    hdr = (f"{'C_L pF':>6} {'dVeff':>5} {'Cout pF':>7} {'L um':>4} {'gm/ID':>5} {'B':>5} "
           f"{'tau ns':>6} {'Gm uA/V':>7} {'Ib uA':>5} {'Iota uA':>7} {'noise uV':>8}")
    print(hdr)
    chosen = None
    for c_l in CL_GRID:
        p = best_point(c_l, hot)
        if p is None:
            print(f"{c_l*1e12:6.2f}  no pair meets settling, slew, offset and C_X")
            continue
        n = slope_factor(hot[p["L"]], T_NOISE)
        g_ota = 2 * A3 * gamma_n(p["gmid"], n, T_NOISE) * (1 + ETA[1])
        p["n"], p["gamma_ota"] = n, g_ota
        p["noise"] = noise_total(noise_terms(c_l, g_ota, T_NOISE))
        ok = p["noise"] <= a.noise_max
        print(f"{c_l*1e12:6.2f} {p['dv']:5.3f} {c_out(c_l)*1e12:7.3f} {p['L']:4.2f} "
              f"{p['gmid']:5.1f} {p['B']:5.2f} {p['tau']*1e9:6.1f} {p['Gm']*1e6:7.1f} "
              f"{p['Ib']*1e6:5.2f} {p['I_ota']*1e6:7.1f} {p['noise']*1e6:8.1f}{'  <-' if ok and chosen is None else ''}")
        if ok and chosen is None:
            chosen = p
    if chosen is None:
        sys.exit(f"size_ota: no C_L in {CL_GRID[0]*1e12:.2f}..{CL_GRID[-1]*1e12:.2f} pF "
                 f"meets the noise and the {I_OTA_MAX*1e6:.0f} uA supply")

    p = chosen
    c_l = p["c_l"]
    print(f"\nchosen: C_L = {c_l*1e12:.2f} pF, C_out = {c_out(c_l)*1e12:.3f} pF, "
          f"C_phi1 = {c_phi1(c_l)*1e12:.3f} pF")
    print(f"  input pair: L = {p['L']} um, W = {p['W']:.1f} um, gm/ID = {p['gmid']:.1f} /V "
          f"at ss_hot, ID/W = {p['idw']*1e6:.3f} uA/um, VGS = {p['vgs']:.3f} V (VSB = 0)")
    print(f"  I_b = {p['Ib']*1e6:.2f} uA, gm1 = {p['gmid']*p['Ib']*1e6:.1f} uA/V, "
          f"Gm = A3 gm1 = {p['Gm']*1e6:.1f} uA/V, I_slew = {p['I_slew']*1e6:.1f} uA "
          f"(needs {p['I_slew_min']*1e6:.1f}), OTA supply {p['I_ota']*1e6:.1f} uA")
    print(f"  B = {p['B']:.3f}, eps = {p['eps']:.3e}, tau = {p['tau']*1e9:.1f} ns: "
          f"sinh form {T_TARGET*1e9:.0f} ns = {T_TARGET/p['tau']:.2f} tau; "
          f"linear {p['t_lin']*1e9:.0f} ns = {p['t_lin']/p['tau']:.2f} tau")
    print(f"  pair sigma(dVT) = {p['sigma_pair']*1e3:.2f} mV, gate C = {p['c_in']*1e15:.0f} fF, "
          f"fT = {p['ft']/1e9:.2f} GHz")
    for eta in ETA:
        g_ota = 2 * A3 * gamma_n(p["gmid"], p["n"], T_NOISE) * (1 + eta)
        terms = noise_terms(c_l, g_ota, T_NOISE)
        print(f"  noise, eta = {eta}: gamma_n = {gamma_n(p['gmid'], p['n'], T_NOISE):.3f} "
              f"(n = {p['n']:.2f}), gamma_ota = {g_ota:.2f}")
        print("    " + ", ".join(f"{k} {math.sqrt(v)*1e6:.0f}" for k, v in terms.items())
              + f" uV; total {noise_total(terms)*1e6:.0f} uV rms")

    # same devices and current at the other corners
    print("  same W, L, I_b at other corners (VCM = 0.8 V, VSB = 0):")
    for c in ("tt", "ss_cold"):
        row = T.at_idw(tabs[c][p["L"]], p["idw"])
        if row is None:
            sys.exit(f"size_ota: ID/W {p['idw']:.3g} outside the {c} table")
        q = size_point(c_l, row["gm_id"], row)
        gm = A3 * row["gm_id"] * p["Ib"]
        tau = c_out(c_l) / (b_fb * gm)
        print(f"    {c:7}: gm/ID = {row['gm_id']:.1f}, B = {q['B']:.2f}, Gm = {gm*1e6:.0f} uA/V, "
              f"t_settle = {t_settle(tau, q['B'], q['eps'])*1e9:.0f} ns, VGS = {row['vgs']:.3f} V, "
              f"tail drain {VCM - row['vgs']:.3f} V")


if __name__ == "__main__":
    main()
