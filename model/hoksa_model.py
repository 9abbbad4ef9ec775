"""HOKSA behavioural model.

Gain error, settling, offset and noise of the sample-and-hold amplifier in its hold phase, from
parameters that the model bench (benches/model.py) measures on the blocks at one corner and one
gain. SI units throughout; pure functions, no simulator.

Gain G = C_S / C_F, set by the capacitor groups in use: A (4 units) at G = 1, A + B (8) at G = 2,
A + B + C (16) at G = 4, C_F 4 units. An unused group's plate is tied to X: its capacitance leaves
C_S, and its switches' junctions and plate parasitics stay in C_X. Each measured at the gain:
    C_S, C_X, and C_o with the load at OUT that the gain switches in (C_sw of it behind switches)
Feedback and loads (architecture, "Budgets"; Enz, "OTA with capacitive feedback"):
    beta = C_F / (C_S + C_F + C_X)
    C_out = C_o + C_ADC + C_F (1 - beta)        hold-phase load with the ADC connected
    C_phi1 = C_o + C_X + C_S                    sample-phase load, OTA in unity gain
    C_k = C_S n_k / sum(n)                      group k of n_k units among those in use
Held output, the OTA's input v_d(OUT) = integral from VCM to OUT of dv / A(v):
    OUT = VCM + (C_S / C_F)(VIN - VCM) - v_d(OUT) / beta
Gain error:  1 / (beta A) for a flat A; the bench's figure is the worst slope of the held outputs
Settling of a full-scale output step, VIN = VCM +- 0.4 V / G, timed from CLK falling at the pin
(finding O2):
    t = t_p2 + tau ln[sinh(B) / sinh(B eps)] + dt_2
    B = beta dV_eff Gm / I_slew,  tau = C_out / (beta Gm),  eps = 0.4 mV / dV_eff
    dV_eff from charge conservation at P2, ADC precharged to the opposite full scale;
    dt_2: R_B C_S and the mirror pole as second-order terms (finding B4), the linear settling of
    the closed loop's real poles and R_B C_S less the one-pole tau ln(1/eps_lin), over the linear
    part alone: slewing leaves the error dV / B, so eps_lin = B eps for B > 1.
    R_B C_S for the groups, each plate through its own S2 (R_k) and all through the VCM source:
    the Elmore delay of the charge they give up, R_VCM C_S + sum_k R_k C_k^2 / C_S
Slew then linear settling (Boser, "Slewing"):
    t = tau (B - 1) + tau ln[1 / (B eps)] for B >= 1; tau ln(1/eps) otherwise
Offset (Enz, "Input-referred Offset Voltage", V_T terms):
    sigma^2 = s1^2 [1 + 2 (gm2/gm1)^2 s2^2/s1^2 + (gm3/(A1 gm1))^2 s3^2/s1^2],  s_k = sqrt(2) A_VT / sqrt(W L)
Noise on the ADC capacitor (architecture, noise budget; findings B1, G2), each of kT/C form:
    hold          kT gamma_ota / (beta C_out)
    sample        kT gamma_ota / C_phi1, frozen on X, reaching OUT times (C_S + C_X) / C_F
    S3            kT / (C_S + C_X), frozen the same way
    S1_k, S2_k    kT / C_k (C_k / C_F)^2 = kT C_k / C_F^2 for each group in use (0 for the others)
    ADC switch    kT / C_ADC
    load switch   kT C_sw / (C_a (C_a + C_sw)) in hold, C_a = C_out less C_sw, and again in the
                  sample phase, C_a = C_phi1 less C_sw, frozen: equipartition over the switched load,
                  whose R_sw C acts at hundreds of MHz, where the loop's g = beta Gm adds only
                  g R_sw C_sw / (C_a + C_sw), under 1e-3
"""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
from size_ota import K_B, t_linear, t_settle  # noqa: E402

KIT = "sky130A"
VCM = 0.8                   # V, signal ground and reset level
V_LO, V_HI = 0.4, 1.2       # V, full scale
BAND = 0.4e-3               # V, settling band: half an LSB of 0.8 V
LSB = 0.8 / 1024            # V, the ADC's 10-bit step over the 0.8 V range
R_VCM = 500.0               # ohm, VCM source (bench conditions), in series with S2
GAINS = (1, 2, 4)           # the GAIN pins' gains
C_F_UNITS = 4               # C_F in 250 fF units
GROUP_UNITS = {"a": 4, "b": 4, "c": 8}                 # C_S groups in 250 fF units
GROUPS = {1: ("a",), 2: ("a", "b"), 4: ("a", "b", "c")}  # the groups in use at each gain
RATIO_TOLERANCE = 0.02      # C_S / C_F against G: equal units, so a larger miss is another gain
AVT_N = 3.4e-9              # V m, per-device V_T sigma of nfet_01v8 (3.4 mV um)
AVT_P = 5.9e-9              # V m, per-device V_T sigma of pfet_01v8 (5.9 mV um)

# Corner data: each parameter with its SI unit and the range that a working block can give.
# A value outside its range is a wrong unit or a failed measure, never a design.
PARAMETERS = {
    "vdd": ("V", 1.0, 2.5),
    "temp_c": ("C", -60.0, 150.0),
    "gain": ("1", 1.0, 4.0),
    "gm_0v4": ("A/V", 1e-6, 1e-2),
    "gm_0v8": ("A/V", 1e-6, 1e-2),
    "gm_1v2": ("A/V", 1e-6, 1e-2),
    "a_0v4": ("V/V", 10.0, 1e7),
    "a_0v8": ("V/V", 10.0, 1e7),
    "a_1v2": ("V/V", 10.0, 1e7),
    "i_slew_source": ("A", 1e-7, 1e-3),
    "i_slew_sink": ("A", 1e-7, 1e-3),
    "i_tail": ("A", 1e-7, 1e-3),
    "f_mirror": ("Hz", 1e5, 1e10),
    "c_s": ("F", 1e-14, 1e-10),
    "c_f": ("F", 1e-14, 1e-10),
    "c_x": ("F", 1e-16, 1e-11),
    "c_o": ("F", 1e-14, 1e-10),
    "c_adc": ("F", 1e-14, 1e-10),
    "c_sw": ("F", 0.0, 1e-10),
    "t_clk_p2": ("s", 1e-11, 1e-7),
    "r_on_s2": ("ohm", 1.0, 1e6),
    "r_on_s2_b": ("ohm", 1.0, 1e6),
    "r_on_s2_c": ("ohm", 1.0, 1e6),
    "gamma_ota": ("1", 0.1, 100.0),
    "gm_pair": ("A/V", 1e-7, 1e-2),
    "gm_pmirror": ("A/V", 1e-7, 1e-2),
    "gm_nmirror": ("A/V", 1e-7, 1e-2),
    "wl_pair": ("m2", 1e-14, 1e-8),
    "wl_pmirror": ("m2", 1e-14, 1e-8),
    "wl_nmirror": ("m2", 1e-14, 1e-8),
    "a1": ("1", 0.2, 10.0),
}


class ModelError(Exception):
    """The model cannot give a figure from the parameters given."""


class CornerDataError(ModelError):
    """Corner data that is missing, garbled, in the wrong unit or for another kit."""


# ---- corner data -------------------------------------------------------------------

def check_corner(data, source="corner data"):
    """Checked parameters {name: SI value} from a corner record {kit, corner, units, parameters}."""
    if not isinstance(data, dict):
        raise CornerDataError(f"{source}: not a record of kit, corner, units and parameters")
    kit = data.get("kit")
    if kit != KIT:
        raise CornerDataError(f"{source}: kit {kit!r}, not {KIT!r}: the model's constants are this kit's")
    if not isinstance(data.get("corner"), str) or not data["corner"]:
        raise CornerDataError(f"{source}: no corner name")
    if data.get("units") != "SI":
        raise CornerDataError(f"{source}: units {data.get('units')!r}, not 'SI'")
    given = data.get("parameters")
    if not isinstance(given, dict):
        raise CornerDataError(f"{source}: no parameters")
    missing = [name for name in PARAMETERS if name not in given]
    if missing:
        raise CornerDataError(f"{source}: missing {', '.join(missing)}")
    checked = {}
    for name, (unit, low, high) in PARAMETERS.items():
        value = given[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerDataError(f"{source}: {name} = {value!r} is not a number")
        if not low <= value <= high:
            raise CornerDataError(f"{source}: {name} = {value:g} {unit} is outside {low:g} to {high:g} {unit}: "
                                  "a wrong unit or a failed measure")
        checked[name] = float(value)
    if checked["gain"] not in GAINS:
        raise CornerDataError(f"{source}: gain {checked['gain']:g} is not one of {', '.join(map(str, GAINS))}")
    ratio = checked["c_s"] / checked["c_f"]
    units = sum(GROUP_UNITS[group] for group in GROUPS[int(checked["gain"])]) / C_F_UNITS
    if abs(ratio / units - 1) > RATIO_TOLERANCE:
        raise CornerDataError(f"{source}: C_S / C_F = {ratio:.4g}, not the gain {checked['gain']:g} that the record "
                              "names: a record measured at another gain")
    if checked["c_sw"] >= checked["c_o"]:
        raise CornerDataError(f"{source}: the switched load {checked['c_sw']:g} F is not a part of C_o {checked['c_o']:g} F")
    return checked


def read_corner(path, corner=None, vdd=None, temp=None, gain=None):
    """Checked parameters of a corner record written by the model bench.

    Where corner, vdd, temp (C) or gain is given, the record must be of that corner, supply,
    temperature and gain, so that a record filed under another corner's or gain's folder is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise CornerDataError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CornerDataError(f"{path}: garbled ({error})") from None
    checked = check_corner(data, str(path))
    if corner is not None and data["corner"] != corner:
        raise CornerDataError(f"{path}: a record of corner {data['corner']!r}, not {corner!r}")
    for name, unit, expected in (("vdd", "V", vdd), ("temp_c", "C", temp)):
        if expected is not None and abs(checked[name] - expected) > 1e-6 * max(1.0, abs(expected)):
            raise CornerDataError(f"{path}: {name} = {checked[name]:g} {unit}, not {expected:g} {unit} "
                                  f"of corner {corner or data['corner']}")
    if gain is not None and checked["gain"] != gain:
        raise CornerDataError(f"{path}: a record of gain {checked['gain']:g}, not gain {gain:g}")
    return checked


def corner_record(corner, parameters):
    """The record that read_corner reads back."""
    return {"kit": KIT, "corner": corner, "units": "SI", "parameters": parameters}


# ---- capacitor network -------------------------------------------------------------

def feedback_factor(c_s, c_f, c_x):
    """beta = C_F / (C_S + C_F + C_X)."""
    return c_f / (c_s + c_f + c_x)


def hold_load(c_o, c_adc, c_f, beta):
    """C_out = C_o + C_ADC + C_F (1 - beta)."""
    return c_o + c_adc + c_f * (1 - beta)


def sample_load(c_o, c_s, c_x):
    """C_phi1 = C_o + C_X + C_S: C_F is shorted by S3 and the ADC switch is open."""
    return c_o + c_x + c_s


def group_capacitances(c_s, gain):
    """{group: C_k} of the groups in use at gain, C_S shared by unit count."""
    units = {group: GROUP_UNITS[group] for group in GROUPS[int(gain)]}
    return {group: c_s * n / sum(units.values()) for group, n in units.items()}


def group_switches(p):
    """{group: R_on of its S2} for every group; each group's plate has its own S2."""
    return {"a": p["r_on_s2"], "b": p["r_on_s2_b"], "c": p["r_on_s2_c"]}


def plate_time_constant(p):
    """R_B C_S for the groups in use: R_VCM C_S + sum_k R_k C_k^2 / C_S.

    Each plate C_k gives up its charge through its own S2 (R_k) and, with the others, through the
    VCM source. The first moment of the charge that reaches X is the sum of the plates' shares
    C_k / C_S times their delays R_VCM C_S + R_k C_k; behind a hold tau twenty times longer only
    that moment moves the settling time. One group: (R_on + R_VCM) C_S.
    """
    groups = group_capacitances(p["c_s"], p["gain"])
    switches = group_switches(p)
    return R_VCM * p["c_s"] + sum(switches[k] * c_k ** 2 for k, c_k in groups.items()) / p["c_s"]


def network(p):
    """The capacitor network at the record's gain: beta, C_out, C_phi1, the groups' C_k, R_B C_S."""
    beta = feedback_factor(p["c_s"], p["c_f"], p["c_x"])
    return {"beta": beta, "c_out": hold_load(p["c_o"], p["c_adc"], p["c_f"], beta),
            "c_sample": sample_load(p["c_o"], p["c_s"], p["c_x"]),
            "groups": group_capacitances(p["c_s"], p["gain"]), "tau_b": plate_time_constant(p)}


def full_scale_inputs(gain, vcm=VCM):
    """(VIN for the rising step, VIN for the falling step): OUT from 0.4 to 1.2 V at gain G."""
    return vcm + (V_HI - vcm) / gain, vcm + (V_LO - vcm) / gain


def output_step(c_s, c_f, c_x, c_o, c_adc, vin, v_adc, vcm=VCM):
    """dV_eff: the output step left to the OTA once S2 and the ADC switch have closed.

    Before the OTA moves any charge, B steps from VIN to VCM and the ADC capacitor (at v_adc)
    joins OUT (at the reset level VCM):
        X:   (C_S + C_X + C_F) dX - C_F dO = C_S (VCM - VIN)
        OUT: -C_F dX + (C_F + C_o + C_ADC) dO = C_ADC (v_adc - VCM)
    and the final output is VCM + (C_S / C_F)(VIN - VCM).
    """
    a11, a12, b1 = c_s + c_x + c_f, -c_f, c_s * (vcm - vin)
    a21, a22, b2 = -c_f, c_f + c_o + c_adc, c_adc * (v_adc - vcm)
    d_o = (a11 * b2 - a21 * b1) / (a11 * a22 - a12 * a21)
    final = vcm + (c_s / c_f) * (vin - vcm)
    return abs(final - (vcm + d_o))


# ---- settling ----------------------------------------------------------------------

def parameter_b(beta, dv_eff, gm, i_slew):
    """B = beta dV_eff Gm / I_slew (2 n U_T in place of I_slew / Gm in weak inversion)."""
    return beta * dv_eff * gm / i_slew


def time_constant(c_out, beta, gm):
    """tau = C_out / (beta Gm)."""
    return c_out / (beta * gm)


def slew_time(c_out, dv_eff, i_slew):
    """C_out dV_eff / I_slew: the whole step at the slew rate."""
    return c_out * dv_eff / i_slew


def settle_slew_linear(tau, b, eps):
    """Boser: slew until the error is I_slew / (beta Gm) = dV/B, then settle linearly to eps dV."""
    if b <= 1:
        return t_linear(tau, eps)
    return tau * (b - 1) + tau * math.log(1 / (b * eps))


def closed_loop_poles(tau, tau_mirror):
    """Time constants of 1 / (1 + s tau + s^2 tau tau_mirror): the loop with its mirror pole."""
    if tau_mirror == 0:
        return tau, 0.0
    discriminant = 1 - 4 * tau_mirror / tau
    if discriminant < 0:
        raise ModelError(f"mirror pole {tau_mirror * 1e9:.3g} ns against tau {tau * 1e9:.3g} ns: "
                         "the loop rings, and the model covers real poles only")
    slow = tau * (1 + math.sqrt(discriminant)) / 2
    return slow, tau - slow


def step_weights(taus):
    """Weights of the exponentials in the step response of prod 1 / (1 + s tau_k), distinct tau_k.

    e(t) = sum_k w_k exp(-t / tau_k),  w_k = tau_k^(n-1) / prod_(j != k) (tau_k - tau_j)
    """
    weights = []
    for k, tau_k in enumerate(taus):
        weight = tau_k ** (len(taus) - 1)
        for j, tau_j in enumerate(taus):
            if j != k:
                weight /= tau_k - tau_j
        weights.append(weight)
    return weights


def step_error(taus, t):
    """Relative error of that step response at t."""
    return sum(w * math.exp(-t / tau) for w, tau in zip(step_weights(taus), taus))


def settle_linear_poles(taus, eps):
    """Last time that the step response of the real poles taus leaves the band eps."""
    taus = sorted((tau for tau in taus if tau > 0), reverse=True)
    if not taus:
        raise ModelError("no time constant")

    # Part coincident poles by a millionth: the weights need distinct ones
    for k in range(1, len(taus)):
        taus[k] = min(taus[k], taus[k - 1] * (1 - 1e-6))

    # Bound the error under eps beyond t_end, then search back from there
    bound = sum(abs(w) for w in step_weights(taus))
    t_end = taus[0] * math.log(max(bound, 1.0) / eps)
    points = 4000
    last = max((n for n in range(points + 1) if abs(step_error(taus, t_end * n / points)) > eps), default=None)
    if last is None:
        return 0.0
    low, high = t_end * last / points, t_end * (last + 1) / points
    for _ in range(60):
        middle = (low + high) / 2
        if abs(step_error(taus, middle)) > eps:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def settling(p, vin, v_adc, gm, i_slew):
    """Settling of one edge: the sampled input vin, the ADC precharged to v_adc."""
    # Take the hold network at the record's gain, the step and the band
    hold = network(p)
    beta, c_out = hold["beta"], hold["c_out"]
    dv = output_step(p["c_s"], p["c_f"], p["c_x"], p["c_o"], p["c_adc"], vin, v_adc)
    eps = BAND / dv

    # Settle the large step: Enz's sinh form
    b = parameter_b(beta, dv, gm, i_slew)
    tau = time_constant(c_out, beta, gm)
    large = t_settle(tau, b, eps)

    # Add the second-order terms over the linear part: the loop's real poles with its mirror
    # pole, and R_B C_S. While the OTA slews its current is fixed, so they act from dV / B on.
    tau_mirror = 1 / (2 * math.pi * p["f_mirror"])
    tau_b = hold["tau_b"]
    slow, fast = closed_loop_poles(tau, tau_mirror)
    eps_linear = min(eps * max(b, 1.0), 1.0)
    linear = t_linear(tau, eps_linear)
    second = settle_linear_poles([slow, fast, tau_b], eps_linear) - linear
    return {"beta": beta, "c_out": c_out, "dv_eff": dv, "eps": eps, "b": b, "tau": tau,
            "tau_mirror": tau_mirror, "tau_b": tau_b, "slew": slew_time(c_out, dv, i_slew),
            "t_sinh": large, "t_slew_linear": settle_slew_linear(tau, b, eps), "t_second": second,
            "t_linear_part": linear, "t_slew_part": large - linear,
            "t_total": p["t_clk_p2"] + large + second}


def rise(p):
    """Rising full-scale step: VIN = VCM + 0.4 V / G sampled, ADC at 0.4 V; the OTA sources."""
    return settling(p, full_scale_inputs(p["gain"])[0], V_LO, p["gm_1v2"], p["i_slew_source"])


def fall(p):
    """Falling full-scale step: VIN = VCM - 0.4 V / G sampled, ADC at 1.2 V; the OTA sinks."""
    return settling(p, full_scale_inputs(p["gain"])[1], V_HI, p["gm_0v4"], p["i_slew_sink"])


# ---- gain --------------------------------------------------------------------------

def gain_error(beta, a):
    """1 / (beta A)."""
    return 1 / (beta * a)


GAIN_LEVELS = (V_LO, VCM, V_HI)
GAIN_NAMES = ("a_0v4", "a_0v8", "a_1v2")


def open_loop_gain(p, vout):
    """A at vout, interpolated linearly in dB between the three measured levels, flat beyond them."""
    gains_db = [20 * math.log10(p[name]) for name in GAIN_NAMES]
    vout = min(max(vout, V_LO), V_HI)
    index = 0 if vout <= VCM else 1
    share = (vout - GAIN_LEVELS[index]) / (GAIN_LEVELS[index + 1] - GAIN_LEVELS[index])
    return 10 ** ((gains_db[index] + share * (gains_db[index + 1] - gains_db[index])) / 20)


def inverse_gain_integral(a_start, a_end, width, share):
    """Integral of dv / A(v) over share of a segment of width, A going from a_start to a_end in dB.

    A(v) = a_start r^(v / width) with r = a_end / a_start, so the integral to s width is
    width (1 - r^-s) / (a_start ln r), and s width / a_start for a flat A.
    """
    ratio = a_end / a_start
    if abs(math.log(ratio)) < 1e-9:
        return share * width / a_start
    return width * (1 - ratio ** -share) / (a_start * math.log(ratio))


def input_voltage(p, vout):
    """The OTA's input v_d(OUT), the integral of dv / A(v) from VCM to OUT (negative below VCM)."""
    # Integrate from VCM out over the segment on OUT's side, then at the end's gain beyond it
    sign, end, a_end = (1, V_HI, p["a_1v2"]) if vout >= VCM else (-1, V_LO, p["a_0v4"])
    width, reach = abs(end - VCM), abs(vout - VCM)
    inside = inverse_gain_integral(p["a_0v8"], a_end, width, min(reach, width) / width)
    beyond = max(reach - width, 0.0) / a_end
    return sign * (inside + beyond)


def held_output(p, vin, vcm=VCM):
    """Held OUT for an input vin: VCM + (C_S/C_F)(VIN - VCM) - v_d(OUT) / beta.

    Charge on X from the sample to the hold: C_S (VCM - VIN) = -(C_S + C_F + C_X) v_d + C_F (VCM - OUT),
    with X at VCM - v_d in hold and at VCM in sample (offset left out).
    """
    beta = feedback_factor(p["c_s"], p["c_f"], p["c_x"])
    ideal = vcm + (p["c_s"] / p["c_f"]) * (vin - vcm)
    out = ideal
    # Iterate: v_d / beta is a fraction of a mV, so OUT moves by a part in 1e4 a step
    for _ in range(20):
        out = ideal - input_voltage(p, out) / beta
    return out


def held_transfer(p, levels):
    """Held outputs at the given input levels."""
    return [held_output(p, vin) for vin in levels]


# ---- offset and noise --------------------------------------------------------------

def offset_sigma(p):
    """Input-referred offset sigma from the pair's and mirrors' V_T mismatch (Enz)."""
    s1 = math.sqrt(2) * AVT_N / math.sqrt(p["wl_pair"])
    s2 = math.sqrt(2) * AVT_P / math.sqrt(p["wl_pmirror"])
    s3 = math.sqrt(2) * AVT_N / math.sqrt(p["wl_nmirror"])
    xi = (2 * (p["gm_pmirror"] / p["gm_pair"]) ** 2 * (s2 / s1) ** 2
          + (p["gm_nmirror"] / (p["a1"] * p["gm_pair"])) ** 2 * (s3 / s1) ** 2)
    return s1 * math.sqrt(1 + xi)


def switched_load_noise(kt, c_a, c_sw):
    """kT C_sw / (C_a (C_a + C_sw)): the load switches' noise on a node of C_a with C_sw behind them.

    Equipartition over the capacitors less the mode that no resistor moves (the node's total
    charge, held by the loop): kT (1/C_a - 1/(C_a + C_sw)), whatever the switches' R_sw.
    """
    return kt * c_sw / (c_a * (c_a + c_sw)) if c_sw > 0 else 0.0


def noise_terms(p):
    """Output noise powers (V^2) on the ADC capacitor at the record's gain, each of kT/C form.

    Every group's S1 and S2 term is listed: a group out of use samples no charge, so its terms are 0.
    """
    kt = K_B * (p["temp_c"] + 273.15)
    hold = network(p)
    beta, c_hold, c_sample, groups = hold["beta"], hold["c_out"], hold["c_sample"], hold["groups"]
    frozen = (p["c_s"] + p["c_x"]) / p["c_f"]       # charge frozen on X reaches OUT times this
    plates = {group: kt / groups[group] * (groups[group] / p["c_f"]) ** 2 if group in groups else 0.0
              for group in GROUP_UNITS}
    c_fixed = p["c_o"] - p["c_sw"]
    load_hold = switched_load_noise(kt, hold_load(c_fixed, p["c_adc"], p["c_f"], beta), p["c_sw"])
    load_sample = switched_load_noise(kt, sample_load(c_fixed, p["c_s"], p["c_x"]), p["c_sw"])
    return {"ota_hold": kt * p["gamma_ota"] / (beta * c_hold),
            "ota_sample": kt * p["gamma_ota"] / c_sample * frozen ** 2,
            "s3": kt / (p["c_s"] + p["c_x"]) * frozen ** 2,
            **{f"s1_{group}": plates[group] for group in GROUP_UNITS},
            **{f"s2_{group}": plates[group] for group in GROUP_UNITS},
            "adc_switch": kt / p["c_adc"],
            "load_switch": load_hold + load_sample * frozen ** 2}


def noise_total(p):
    return math.sqrt(sum(noise_terms(p).values()))
