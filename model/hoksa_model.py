"""HOKSA behavioural model.

Gain error, settling, offset and noise of the sample-and-hold amplifier in its hold phase, from
parameters that the model bench (benches/model.py) measures on the blocks at one corner. SI units
throughout; pure functions, no simulator.

Feedback and loads (architecture, "Budgets"; Enz, "OTA with capacitive feedback"):
    beta = C_F / (C_S + C_F + C_X)
    C_out = C_o + C_ADC + C_F (1 - beta)        hold-phase load with the ADC connected
    C_phi1 = C_o + C_X + C_S                    sample-phase load, OTA in unity gain
Held output, the OTA's input v_d(OUT) = integral from VCM to OUT of dv / A(v):
    OUT = VCM + (C_S / C_F)(VIN - VCM) - v_d(OUT) / beta
Gain error:  1 / (beta A) for a flat A; the bench's figure is the worst slope of the held outputs
Settling, timed from CLK falling at the pin (finding O2):
    t = t_p2 + tau ln[sinh(B) / sinh(B eps)] + dt_2
    B = beta dV_eff Gm / I_slew,  tau = C_out / (beta Gm),  eps = 0.4 mV / dV_eff
    dV_eff from charge conservation at P2, ADC precharged to the opposite full scale;
    dt_2: R_B C_S and the mirror pole as second-order terms (finding B4), the linear settling of
    the closed loop's real poles and R_B C_S less the one-pole tau ln(1/eps_lin), over the linear
    part alone: slewing leaves the error dV / B, so eps_lin = B eps for B > 1.
Slew then linear settling (Boser, "Slewing"):
    t = tau (B - 1) + tau ln[1 / (B eps)] for B >= 1; tau ln(1/eps) otherwise
Offset (Enz, "Input-referred Offset Voltage", V_T terms):
    sigma^2 = s1^2 [1 + 2 (gm2/gm1)^2 s2^2/s1^2 + (gm3/(A1 gm1))^2 s3^2/s1^2],  s_k = sqrt(2) A_VT / sqrt(W L)
Noise on the ADC capacitor (architecture, noise budget; finding B1): hold kT gamma_ota / (beta C_out);
    sample kT gamma_ota / C_phi1 frozen on X; kT/C of S3, S2, S1 and the ADC switch.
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
AVT_N = 3.4e-9              # V m, per-device V_T sigma of nfet_01v8 (3.4 mV um)
AVT_P = 5.9e-9              # V m, per-device V_T sigma of pfet_01v8 (5.9 mV um)

# Corner data: each parameter with its SI unit and the range that a working block can give.
# A value outside its range is a wrong unit or a failed measure, never a design.
PARAMETERS = {
    "vdd": ("V", 1.0, 2.5),
    "temp_c": ("C", -60.0, 150.0),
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
    "t_clk_p2": ("s", 1e-11, 1e-7),
    "r_on_s2": ("ohm", 1.0, 1e6),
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
    return checked


def read_corner(path, corner=None, vdd=None, temp=None):
    """Checked parameters of a corner record written by the model bench.

    Where corner, vdd or temp (C) is given, the record must be of that corner, supply and
    temperature, so that a record filed under another corner's folder is refused.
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
    # Take the hold network, the step and the band
    beta = feedback_factor(p["c_s"], p["c_f"], p["c_x"])
    c_out = hold_load(p["c_o"], p["c_adc"], p["c_f"], beta)
    dv = output_step(p["c_s"], p["c_f"], p["c_x"], p["c_o"], p["c_adc"], vin, v_adc)
    eps = BAND / dv

    # Settle the large step: Enz's sinh form
    b = parameter_b(beta, dv, gm, i_slew)
    tau = time_constant(c_out, beta, gm)
    large = t_settle(tau, b, eps)

    # Add the second-order terms over the linear part: the loop's real poles with its mirror
    # pole, and R_B C_S. While the OTA slews its current is fixed, so they act from dV / B on.
    tau_mirror = 1 / (2 * math.pi * p["f_mirror"])
    tau_b = (p["r_on_s2"] + R_VCM) * p["c_s"]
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
    """Rising full-scale step: VIN = 1.2 V sampled, ADC at 0.4 V; the OTA sources."""
    return settling(p, V_HI, V_LO, p["gm_1v2"], p["i_slew_source"])


def fall(p):
    """Falling full-scale step: VIN = 0.4 V sampled, ADC at 1.2 V; the OTA sinks."""
    return settling(p, V_LO, V_HI, p["gm_0v4"], p["i_slew_sink"])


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


def noise_terms(p):
    """Output noise powers (V^2) on the ADC capacitor, each of kT/C form."""
    kt = K_B * (p["temp_c"] + 273.15)
    beta = feedback_factor(p["c_s"], p["c_f"], p["c_x"])
    c_hold = hold_load(p["c_o"], p["c_adc"], p["c_f"], beta)
    c_sample = sample_load(p["c_o"], p["c_s"], p["c_x"])
    frozen = (p["c_s"] + p["c_x"]) / p["c_f"]       # charge frozen on X reaches OUT times this
    return {"ota_hold": kt * p["gamma_ota"] / (beta * c_hold),
            "ota_sample": kt * p["gamma_ota"] / c_sample * frozen ** 2,
            "s3": kt / (p["c_s"] + p["c_x"]) * frozen ** 2,
            "s2": kt / p["c_s"] * (p["c_s"] / p["c_f"]) ** 2,
            "s1": kt / p["c_s"] * (p["c_s"] / p["c_f"]) ** 2,
            "adc_switch": kt / p["c_adc"]}


def noise_total(p):
    return math.sqrt(sum(noise_terms(p).values()))
