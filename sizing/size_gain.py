"""Gain-programmable HOKSA: the load and current for G = 1, 2 and 4, from the model's equations.

For each gain G (C_S = G C_F) and each load choice, at ss_hot and ff_hot, with the blocks'
figures that the model bench measured at that corner (model.json of a sign-off run):
    beta = C_F / (C_S + C_F + C_X(G)),  C_out = C_o + C_ADC + C_F (1 - beta)
    tau = C_out / (beta Gm),  B = beta dV_eff Gm / I_slew,  t from model.settling (sinh form,
    the clock's delay to P2 and the second-order terms), for a full-scale output step:
    VIN = VCM +- 0.4 V / G
    noise on the ADC capacitor: the model's terms, the OTA's hold and sample terms integrated
    over the loop with the switched load behind its switch's R_sw (that switch's own 4kTR as a
    term), output and referred to the input (output / G)
    supply at tt: the supply bench's figure plus the OTA's added current
A switched load unit sits behind a transmission gate of R_sw; on, its channel loads OUT through
the static gate lines (C_SW_ON); off, it leaves the gate's junctions (C_SW_OFF) on OUT. The current option scales the OTA's I_b by k: I_slew by k, Gm by
the EKV gm/ID at the pair's inversion level (n = N_SLOPE).
"""
import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import hoksa_model as M  # noqa: E402

GAINS = (1, 2, 4)
CORNERS = ("ss_hot", "ff_hot")
C_UNIT = 1e-12 / 4          # F, one 250 fF MIM unit, typical; scaled by the corner's C_F
C_L_TODAY = 5.5e-12         # F, hoksa_sc's load at OUT, typical (four 1.375 pF units)
# C_X of the capacitor groups, estimates (the noise and model benches print it measured at each
# gain): an unused group's bottom plate is tied to X, so its S1 and S2 drain junctions, its tie
# switch, its plate's met3 to substrate and 60 um of wire load X; a used group leaves its tie's
# junction. The model bench's gain-1 record holds both unused groups in its C_X
CX_UNUSED = {"B": 22e-15, "C": 30e-15}
CX_TIE = 1.5e-15
GROUPS = {1: (), 2: ("B",), 4: ("B", "C")}
R_SW = 600.0                # ohm, load switch at ss (TG 8/0.15 and 16/0.35 lvt, as S2, mid-rail)
C_SW_OFF = 20e-15           # F, that switch's junctions left on OUT when it is off
C_SW_ON = 80e-15            # F, an on switch's channel to its static gates, overlaps and junctions
SETTLE_LIMIT = 450e-9       # s, the settle rows
SETTLE_MARGIN = 0.9         # the design keeps a tenth in hand for extraction and the groups' wires
NOISE_LIMIT = 300e-6        # V rms, the specification's noise row (at the output, every gain)
NOISE_G1_MAX = 292e-6       # V rms, gain 1 keeps its row with the margin that extraction took
SUPPLY_LIMIT = 80e-6        # A, tt
SUPPLY_TT = 67.8581e-6      # A, supply bench at tt (CI run of commit cb4599f)
N_SLOPE = 1.3               # slope factor of the pair, EKV
R_SW_MAX_TAU = 0.1          # R_sw C_sw at most a tenth of tau, or the load is not a load

# load choices: hardwired C_L and switched units (C, gains at which the unit is on), OTA current
OPTIONS = [
    ("today: 5.5 pF hardwired", 5.5e-12, [], 1.0),
    ("OTA current x2, 5.5 pF hardwired", 5.5e-12, [], 2.0),
    ("OTA current x1.15, 5.5 pF hardwired", 5.5e-12, [], 1.15),
    ("5.5 pF switched, on at G = 1", 0.0, [(5.5e-12, (1,))], 1.0),
    ("2.0 pF hardwired, 3.5 pF on at G = 1", 2.0e-12, [(3.5e-12, (1,))], 1.0),
    ("2.0 pF hardwired, 1.5 pF on at G <= 2, 2.0 pF on at G = 1", 2.0e-12,
     [(1.5e-12, (1, 2)), (2.0e-12, (1,))], 1.0),
    ("1.5 pF hardwired, 2.0 pF on at G <= 2, 2.0 pF on at G = 1", 1.5e-12,
     [(2.0e-12, (1, 2)), (2.0e-12, (1,))], 1.0),
    ("2.5 pF hardwired, 1.5 pF on at G <= 2, 1.5 pF on at G = 1", 2.5e-12,
     [(1.5e-12, (1, 2)), (1.5e-12, (1,))], 1.0),
    ("3.0 pF hardwired, 1.0 pF on at G <= 2, 1.5 pF on at G = 1", 3.0e-12,
     [(1.0e-12, (1, 2)), (1.5e-12, (1,))], 1.0),
    ("2.5 pF hardwired, 2.0 pF on at G <= 2, 1.0 pF on at G = 1", 2.5e-12,
     [(2.0e-12, (1, 2)), (1.0e-12, (1,))], 1.0),
    ("2.75 pF hardwired, 1.375 pF on at G <= 2, 1.375 pF on at G = 1", 2.75e-12,
     [(1.375e-12, (1, 2)), (1.375e-12, (1,))], 1.0),
]


def cap_scale(p):
    """The corner's MIM capacitance against typical, from C_F's four units."""
    return p["c_f"] / (4 * C_UNIT)


def c_x(p, g):
    """C_X at gain g: the measured gain-1 X node, groups B and C tied to X, less the groups that g uses."""
    return p["c_x"] - sum(CX_UNUSED[k] - CX_TIE for k in GROUPS[g])


def ekv_gm_scale(gm_over_id, temp_c, k):
    """Gm(k I) / Gm(I) for a device at gm/ID, by the EKV interpolation at slope factor N_SLOPE."""
    n_ut = N_SLOPE * M.K_B * (temp_c + 273.15) / 1.602176634e-19
    g = min(gm_over_id * n_ut, 0.999)
    ic = ((2 / g - 1) ** 2 - 1) / 4
    def gmid(ic_):
        return 2 / (n_ut * (1 + math.sqrt(1 + 4 * ic_)))
    return k * gmid(k * ic) / gmid(ic)


def gain_point(p, g, option):
    """The circuit at gain g with one load option: loads, settling, noise, referred figures."""
    _, c_hard, switched, k = option
    s = cap_scale(p)
    c_par = p["c_o"] - C_L_TODAY * s               # OTA output, C_F bottom plates, wires
    c_on = sum(c for c, gains in switched if g in gains) * s
    c_off = C_SW_OFF * sum(1 for _, gains in switched if g not in gains)
    c_sw_on = C_SW_ON * sum(1 for _, gains in switched if g in gains)
    q = dict(p)
    q["c_s"] = g * p["c_f"]
    q["c_x"] = c_x(p, g)
    q["c_o"] = c_hard * s + c_par + c_on + c_off + c_sw_on
    q["c_sw"] = c_on
    # each group's S2 is group A's; the model takes each plate through its own S2 and the shared VCM source
    q["gain"] = float(g)
    q["r_on_s2_b"] = q["r_on_s2_c"] = p["r_on_s2"]
    gm_scale = ekv_gm_scale(2 * p["gm_0v8"] / p["i_slew_source"], p["temp_c"], k)
    for key in ("gm_0v4", "gm_0v8", "gm_1v2"):
        q[key] = p[key] * gm_scale
    for key in ("i_slew_source", "i_slew_sink"):
        q[key] = p[key] * k
    # the OTA's noise factor is referred to Gm: the same devices at k times the current keep it
    vin_hi, vin_lo = M.VCM + 0.4 / g, M.VCM - 0.4 / g
    try:
        rise = M.settling(q, vin_hi, M.V_LO, q["gm_1v2"], q["i_slew_source"])
        fall = M.settling(q, vin_lo, M.V_HI, q["gm_0v4"], q["i_slew_sink"])
    except M.ModelError:
        # the loop's poles are complex: the model has no figure, so the sinh form alone stands
        # in, marked, and the option cannot be chosen on it
        rise = sinh_only(q, vin_hi, M.V_LO, q["gm_1v2"], q["i_slew_source"])
        fall = sinh_only(q, vin_lo, M.V_HI, q["gm_0v4"], q["i_slew_sink"])
    terms = noise_terms(q, c_on, c_hard * s + c_par + c_off + c_sw_on)
    total = math.sqrt(sum(terms.values()))
    return {"beta": rise["beta"], "c_x": q["c_x"], "c_out": rise["c_out"], "tau": rise["tau"],
            "b": rise["b"], "t_rise": rise["t_total"], "t_fall": fall["t_total"],
            "terms": terms, "noise": total, "noise_in": total / g, "k": k, "c_on": c_on,
            "rings": rise.get("rings", False),
            "r_sw_tau": R_SW * c_on / rise["tau"] if c_on else 0.0}


def sinh_only(q, vin, v_adc, gm, i_slew):
    """The clock's delay and the sinh form without second-order terms, for a loop that rings."""
    beta = M.feedback_factor(q["c_s"], q["c_f"], q["c_x"])
    c_out = M.hold_load(q["c_o"], q["c_adc"], q["c_f"], beta)
    dv = M.output_step(q["c_s"], q["c_f"], q["c_x"], q["c_o"], q["c_adc"], vin, v_adc)
    b = M.parameter_b(beta, dv, gm, i_slew)
    tau = M.time_constant(c_out, beta, gm)
    return {"beta": beta, "c_out": c_out, "b": b, "tau": tau, "rings": True,
            "t_total": q["t_clk_p2"] + M.t_settle(tau, b, M.BAND / dv)}


def loop_noise(gm, gamma, b_loop, c_fixed, c_sw, kt):
    """OTA and switch noise at OUT (V^2) for a loop of feedback b_loop, a fixed load and a
    switched load c_sw behind R_SW: integrate S_vn |Gm / (b Gm + Y)|^2 and the switch's 4kTR."""
    f = np.logspace(2, 12, 6000)
    s = 2j * np.pi * f
    y_sw = s * c_sw / (1 + s * R_SW * c_sw) if c_sw else 0 * s
    den = b_loop * gm + s * c_fixed + y_sw
    ota = np.trapezoid(4 * kt * gamma / gm * np.abs(gm / den) ** 2, f)
    sw = (np.trapezoid(4 * kt * R_SW * np.abs((s * c_sw / (1 + s * R_SW * c_sw)) / den) ** 2, f)
          if c_sw else 0.0)
    return ota, sw


def noise_terms(q, c_on, c_fixed_out):
    """The model's noise terms, with the OTA's terms and the load switch's from loop_noise."""
    terms = M.noise_terms(q)
    kt = M.K_B * (q["temp_c"] + 273.15)
    beta = M.feedback_factor(q["c_s"], q["c_f"], q["c_x"])
    gm = q["gm_0v8"]
    # hold: C_out less the switched part, which sits behind R_SW
    c_hold_fixed = M.hold_load(c_fixed_out, q["c_adc"], q["c_f"], beta)
    ota_h, sw_h = loop_noise(gm, q["gamma_ota"], beta, c_hold_fixed, c_on, kt)
    c_samp_fixed = M.sample_load(c_fixed_out, q["c_s"], q["c_x"])
    ota_s, sw_s = loop_noise(gm, q["gamma_ota"], 1.0, c_samp_fixed, c_on, kt)
    frozen = (q["c_s"] + q["c_x"]) / q["c_f"]
    terms["ota_hold"] = ota_h
    terms["ota_sample"] = ota_s * frozen ** 2
    terms["load_switch"] = sw_h + sw_s * frozen ** 2
    return terms


def supply_tt(tt, k):
    """Supply at tt with the OTA's current times k: (2 + A1 + A3) I_b = 3 i_tail for A1 = A3 = 2."""
    i_ota = (2 + 2 * tt["a1"]) / 2 * tt["i_tail"]
    return SUPPLY_TT + (k - 1) * i_ota


def verdict(points, sup):
    """Why an option fails, or None: every gain settles with the margin, gain 1 keeps its noise row."""
    why = []
    for (c, g), r in points.items():
        if max(r["t_rise"], r["t_fall"]) > SETTLE_LIMIT * SETTLE_MARGIN:
            why.append(f"G={g} {c} settles in {max(r['t_rise'], r['t_fall'])*1e9:.0f} ns")
        if g == 1 and r["noise"] > NOISE_G1_MAX:
            why.append(f"G=1 {c} noise {r['noise']*1e6:.0f} uV")
        if r["rings"]:
            why.append(f"G={g} {c} rings with the mirror pole (sinh form alone printed)")
        if r["r_sw_tau"] > R_SW_MAX_TAU:
            why.append(f"G={g} {c} R_sw C_sw {r['r_sw_tau']:.2f} tau")
    if sup > SUPPLY_LIMIT:
        why.append(f"supply {sup*1e6:.0f} uA at tt")
    return why


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", default="build/signoff/hoksa/spec/model",
                    help="the model bench's run folder, one subfolder a corner with model.json")
    ap.add_argument("--run", default="the last sign-off run", help="the run named in the output")
    a = ap.parse_args()
    try:
        recs = {c: M.read_corner(os.path.join(a.runs, c, "model.json"), corner=c, gain=1)
                for c in CORNERS + ("tt",)}
    except (M.ModelError, OSError, ValueError) as e:
        sys.exit(f"size_gain: {e}")
    print(f"size_gain: blocks' figures from the model bench of {a.run} ({a.runs}); "
          f"C_X groups estimated: unused B {CX_UNUSED['B']*1e15:.0f} fF, unused C "
          f"{CX_UNUSED['C']*1e15:.0f} fF, a used group's tie {CX_TIE*1e15:.1f} fF; "
          f"load switch {R_SW:.0f} ohm")
    names = None
    results = []
    for opt in OPTIONS:
        points = {(c, g): gain_point(recs[c], g, opt) for c in CORNERS for g in GAINS}
        sup = supply_tt(recs["tt"], opt[3])
        why = verdict(points, sup)
        worst_g = {g: max(points[(c, g)]["noise"] for c in CORNERS) for g in GAINS}
        results.append((opt, points, sup, why, worst_g))
    ok = [r for r in results if not r[3]]
    # the choice: of the options that hold gain 1's rows and settle every gain with its margin
    # within the supply, the lowest noise at G = 4, then at G = 2
    chosen = min(ok, key=lambda r: (round(r[4][4] * 1e6), round(r[4][2] * 1e6))) if ok else None
    for opt, points, sup, why, worst_g in results:
        mark = "  <- chosen" if chosen is not None and opt is chosen[0] else ""
        print(f"\n{opt[0]}: supply {sup*1e6:.1f} uA at tt{mark}")
        print("  " + ("holds: settling with a tenth in hand at every gain, gain-1 noise, supply"
                      if not why else "fails: " + "; ".join(why)))
        for c in CORNERS:
            for g in GAINS:
                r = points[(c, g)]
                if names is None:
                    names = list(r["terms"])
                print(f"  {c:6} G={g} beta {r['beta']:.3f} C_X {r['c_x']*1e15:5.1f} fF C_out "
                      f"{r['c_out']*1e12:5.2f} pF tau {r['tau']*1e9:5.1f} ns B {r['b']:4.2f} "
                      f"t {r['t_rise']*1e9:4.0f}/{r['t_fall']*1e9:4.0f} ns noise "
                      + " ".join(f"{k} {math.sqrt(v)*1e6:.0f}" for k, v in r["terms"].items())
                      + f" total {r['noise']*1e6:.0f} uV out, {r['noise_in']*1e6:.0f} uV in")
    if chosen is None:
        sys.exit("size_gain: no load option settles every gain and keeps gain 1's rows")
    opt, points, sup, _, worst_g = chosen
    print(f"\nchosen: {opt[0]}: of the options that settle every gain within "
          f"{SETTLE_LIMIT*SETTLE_MARGIN*1e9:.0f} ns at ss_hot and ff_hot, keep gain 1's noise under "
          f"{NOISE_G1_MAX*1e6:.0f} uV and the supply under {SUPPLY_LIMIT*1e6:.0f} uA at tt, the "
          f"lowest noise at G = 4 ({worst_g[4]*1e6:.0f} uV) and G = 2 ({worst_g[2]*1e6:.0f} uV); "
          f"the noise row stays out of reach at G = 2 and 4 (limit {NOISE_LIMIT*1e6:.0f} uV)")


if __name__ == "__main__":
    main()
