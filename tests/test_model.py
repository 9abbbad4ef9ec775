"""Model equations and corner data against hand-worked cases."""

import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import hoksa_model as model  # noqa: E402


def test_sinh_form_reduces_to_linear_as_b_tends_to_zero():
    tau, eps = 40e-9, 5e-4
    for b in (1e-3, 1e-5):
        assert model.t_settle(tau, b, eps) == pytest.approx(tau * math.log(1 / eps), rel=1e-6)

    # The pole sum of one pole is the same linear form
    assert model.settle_linear_poles([tau], eps) == pytest.approx(tau * math.log(1 / eps), rel=1e-9)


def test_slew_then_linear_hand_case():
    # C_out = 2 pF, beta = 0.5, Gm = 100 uA/V, I_slew = 10 uA, dV = 0.8 V, eps = 5e-4.
    # tau = C_out / (beta Gm) = 2p / 50u = 40 ns; slew rate I_slew / C_out = 5 V/us.
    # Slewing ends where the linear current beta Gm e reaches I_slew: e = 10u / 50u = 0.2 V,
    # so it covers 0.8 - 0.2 = 0.6 V in 0.6 / 5 V/us = 120 ns (B = 0.5 0.8 100u / 10u = 4,
    # tau (B - 1) = 120 ns). Linear from 0.2 V to eps dV = 0.4 mV: 40 ns ln(500) = 248.58 ns.
    # Total 368.58 ns.
    tau = model.time_constant(2e-12, 0.5, 100e-6)
    b = model.parameter_b(0.5, 0.8, 100e-6, 10e-6)
    assert tau == pytest.approx(40e-9)
    assert b == pytest.approx(4.0)
    assert model.slew_time(2e-12, 0.8, 10e-6) == pytest.approx(160e-9)
    assert model.settle_slew_linear(tau, b, 5e-4) == pytest.approx(368.58e-9, abs=0.01e-9)

    # Enz's form lies within 0.31 tau of it for a large B: -ln 2 against -1
    assert model.t_settle(tau, b, 5e-4) - model.settle_slew_linear(tau, b, 5e-4) == pytest.approx(
        tau * (1 - math.log(2)), rel=0.01)


def test_enz_worked_example():
    # Enz, "Single-ended Differential Amplifier, Part 1", Example: f_ck = 1 MHz, t_set = 500 ns,
    # dV_out = 1.2 V, eps = 1e-3, alpha C = C = 1 pF, C_in = 10 fF, C_L = 0.1 pF, n = 1.3,
    # U_T = 25.875 mV: beta = 0.5, C_out = 602 fF, B = 9, tau_p = 38.5 ns, GBW = 8.3 MHz,
    # Gm = 31.5 uA/V, I_b = 1 uA; linear estimate GBW = 4.4 MHz.
    beta = model.feedback_factor(1e-12, 1e-12, 10e-15)
    c_out = 0.1e-12 + (1 - beta) * 1e-12
    n_ut = 1.3 * 25.875e-3
    b = model.parameter_b(beta, 1.2, 1.0, 2 * n_ut)       # Gm / I_slew = 1 / (2 n U_T)
    assert beta == pytest.approx(0.5, abs=0.005)
    assert c_out == pytest.approx(602e-15, rel=0.002)
    assert round(b) == 9
    tau = 500e-9 / math.log(math.sinh(9) / math.sinh(9 * 1e-3))
    assert tau == pytest.approx(38.5e-9, abs=0.2e-9)
    gm = c_out / (beta * tau)
    assert gm / (2 * math.pi * c_out) == pytest.approx(8.3e6, rel=0.01)
    assert gm == pytest.approx(31.5e-6, rel=0.01)
    assert gm * n_ut == pytest.approx(1e-6, rel=0.1)
    assert model.time_constant(c_out, beta, gm) == pytest.approx(tau)
    assert model.t_settle(tau, 9, 1e-3) == pytest.approx(500e-9, rel=1e-9)
    tau_linear = 500e-9 / math.log(1e3)
    assert 1 / (2 * math.pi * beta * tau_linear) == pytest.approx(4.4e6, rel=0.01)


def test_two_time_constants():
    # The loop 1 / (1 + s tau + s^2 tau tau_m) with tau = 40 ns and tau_m = 7.5 ns has the
    # poles 30 ns and 10 ns (300 s^2 + 40 s + 1, s in 1/ns). Its step error is
    # 1.5 exp(-t/30) - 0.5 exp(-t/10); at 1e-3 the second term is exp(-22) small, so
    # t = 30 ns ln(1500) = 219.40 ns, against 40 ns ln(1000) = 276.31 ns for the one pole.
    slow, fast = model.closed_loop_poles(40e-9, 7.5e-9)
    assert (slow, fast) == (pytest.approx(30e-9), pytest.approx(10e-9))
    assert model.step_error([slow, fast], 0) == pytest.approx(1.0)
    assert model.settle_linear_poles([slow, fast], 1e-3) == pytest.approx(219.40e-9, abs=0.01e-9)
    assert model.settle_linear_poles([fast, slow], 1e-3) == pytest.approx(219.40e-9, abs=0.01e-9)

    # R_B C_S = 1 ns behind a 40 ns pole adds 40 ln(40/39) = 1.013 ns
    added = model.settle_linear_poles([40e-9, 1e-9], 1e-3) - 40e-9 * math.log(1e3)
    assert added == pytest.approx(1.013e-9, abs=0.002e-9)

    # A loop that rings is outside the model
    with pytest.raises(model.ModelError, match="rings"):
        model.closed_loop_poles(40e-9, 11e-9)


def test_output_step_by_charge_conservation():
    # C_S = C_F = C_o = 1 pF, C_X = 0, no ADC, VIN = 1.2 V: B falls 0.4 V, X: 2 dX - dO = -0.4,
    # OUT: -dX + 2 dO = 0, so dO = -0.1333 V; OUT starts at 0.6667 V for a final 1.2 V: 0.5333 V.
    assert model.output_step(1e-12, 1e-12, 0, 1e-12, 0, 1.2, 0.4) == pytest.approx(0.53333, abs=1e-5)

    # The ADC at the opposite level adds its share to either edge
    rise = model.output_step(1e-12, 1e-12, 0, 1e-12, 0.5e-12, 1.2, 0.4)
    fall = model.output_step(1e-12, 1e-12, 0, 1e-12, 0.5e-12, 0.4, 1.2)
    assert rise == pytest.approx(fall) and rise > 0.5334


def test_gain_error_and_held_output():
    assert model.gain_error(0.5, 1e4) == pytest.approx(2e-4)
    parameters = model.read_corner(CASES / "model_corner_good.json")
    flat = dict(parameters, a_0v4=1e4, a_0v8=1e4, a_1v2=1e4, c_x=0.0)
    assert model.held_output(flat, 1.2) == pytest.approx(0.8 + 0.4 / (1 + 2e-4), abs=1e-9)
    assert model.held_output(flat, 0.4) == pytest.approx(0.8 - 0.4 / (1 + 2e-4), abs=1e-9)


def test_offset_reduces_to_the_pair():
    parameters = model.read_corner(CASES / "model_corner_good.json")
    quiet = dict(parameters, gm_pmirror=1e-12, gm_nmirror=1e-12, wl_pair=4e-12)
    # sqrt(2) 3.4 mV um / sqrt(4 um2) = 2.404 mV
    assert model.offset_sigma(quiet) == pytest.approx(2.404e-3, abs=0.001e-3)

    # The mirrors only add to the pair's own term
    assert model.offset_sigma(parameters) > math.sqrt(2) * model.AVT_N / math.sqrt(parameters["wl_pair"])


def test_good_corner_gives_every_figure():
    parameters = model.read_corner(CASES / "model_corner_good.json")
    for edge in (model.rise(parameters), model.fall(parameters)):
        assert 0.4 < edge["dv_eff"] < 0.5
        assert 200e-9 < edge["t_total"] < 400e-9
    assert 100e-6 < model.noise_total(parameters) < 400e-6


@pytest.mark.parametrize("case, message", [
    ("model_corner_missing.json", "missing c_x"),
    ("model_corner_garbled.json", "garbled"),
    ("model_corner_text_value.json", "gm_0v8 = '356.7u' is not a number"),
    ("model_corner_wrong_unit.json", "gm_0v4 = 356.4 A/V is outside"),
    ("model_corner_nokit.json", "kit 'nokit', not 'sky130A'"),
    ("model_corner_absent.json", "no such file"),
])
def test_bad_corner_data_is_refused(case, message):
    with pytest.raises(model.CornerDataError) as error:
        model.read_corner(CASES / case)
    assert message in str(error.value)
    assert str(CASES / case) in str(error.value)


def test_linearity_measure_known_bow():
    sys.path.insert(0, str(ROOT / "model"))
    import linearity  # noqa: E402
    import numpy as np

    # A straight transfer with a 0.5 LSB parabolic bow at mid-scale: INL 0.5 LSB, in both signs
    codes = np.arange(linearity.CODES)
    bow = 0.5 * model.LSB * (1 - ((codes - 511.5) / 511.5) ** 2)
    for sign in (1, -1):
        inl, dnl, step = linearity.linearity(0.4 + codes * model.LSB + sign * bow)
        assert np.max(np.abs(inl)) == pytest.approx(0.5, abs=0.001)
        assert inl[512] * sign > 0
        assert step == pytest.approx(model.LSB)
    # A step twice as long at one code is a DNL of +1
    held = 0.4 + codes * model.LSB
    held[600:] += model.LSB
    _, dnl, _ = linearity.linearity(held)
    assert np.argmax(dnl) == 599 and dnl[599] == pytest.approx(1, abs=0.01)


def worked_corner(**changes):
    """The good record with a round hold network: beta = 0.5, C_out = 2 pF, both steps 0.6 V."""
    parameters = model.read_corner(CASES / "model_corner_good.json")
    parameters |= {"c_s": 1e-12, "c_f": 1e-12, "c_x": 0.0, "c_o": 1e-12, "c_adc": 0.5e-12,
                   "gm_0v4": 50e-6, "gm_0v8": 75e-6, "gm_1v2": 100e-6,
                   "i_slew_source": 10e-6, "i_slew_sink": 20e-6,
                   "f_mirror": 1 / (2 * math.pi * 4e-9), "r_on_s2": 1500.0, "t_clk_p2": 10e-9}
    return parameters | changes


def test_feedback_and_hold_load_hand_case():
    # C_S = C_F = 1 pF, C_X = 0.2 pF: beta = 1 / 2.2 = 0.4545; the hold load with C_o = 1 pF and
    # the 0.5 pF ADC is 1 + 0.5 + 1 (1 - 0.4545) = 2.0455 pF; the sample load 1 + 0.2 + 1 = 2.2 pF
    beta = model.feedback_factor(1e-12, 1e-12, 0.2e-12)
    assert beta == pytest.approx(0.454545, abs=1e-6)
    assert model.hold_load(1e-12, 0.5e-12, 1e-12, beta) == pytest.approx(2.04545e-12, abs=1e-17)
    assert model.hold_load(1e-12, 0.5e-12, 1e-12, 0.4) == pytest.approx(2.1e-12, abs=1e-18)
    assert model.sample_load(1e-12, 1e-12, 0.2e-12) == pytest.approx(2.2e-12, abs=1e-18)


def test_two_unequal_whole_edges():
    # Both steps: X: 2 dX - dO = -/+0.4, OUT: -dX + 2.5 dO = -/+0.2, so dO = -/+0.2 V and each
    # edge has 0.6 V left, eps = 0.4 mV / 0.6 V = 6.667e-4.
    # Rise (gm_1v2 100 uA/V, source 10 uA): B = 0.5 0.6 100 / 10 = 3, tau = 2 pF / 50 uA/V = 40 ns;
    #   sinh form 40 ln(sinh 3 / sinh 0.002) = 340.76 ns. Linear part from dV/B: eps_lin = 2e-3,
    #   40 ln 500 = 248.58 ns. Poles of 1 + 40 s + 160 s^2 (tau_m 4 ns): 35.492 and 4.508 ns, with
    #   R_B C_S = (1500 + 500) 1 pF = 2 ns: the slow weight 35.492^2 / (30.984 x 33.492) = 1.2139,
    #   35.492 ln(1.2139 / 2e-3) = 227.45 ns, so the second-order term is -21.14 ns.
    #   Total 10 + 340.76 - 21.14 = 329.62 ns.
    # Fall (gm_0v4 50 uA/V, sink 20 uA): B = 0.75 (no slewing part), tau = 80 ns; sinh form
    #   80 ln(sinh 0.75 / sinh 0.0005) = 592.42 ns; poles 75.777 and 4.223 ns, weight 1.08773,
    #   75.777 ln(1.08773 / 6.667e-4) = 560.55 against 80 ln 1500 = 585.06 ns: -24.51 ns.
    #   Total 10 + 592.42 - 24.51 = 577.91 ns.
    parameters = worked_corner()
    rise, fall = model.rise(parameters), model.fall(parameters)
    assert (rise["dv_eff"], fall["dv_eff"]) == (pytest.approx(0.6), pytest.approx(0.6))
    assert (rise["b"], fall["b"]) == (pytest.approx(3.0), pytest.approx(0.75))
    assert (rise["tau"], fall["tau"]) == (pytest.approx(40e-9), pytest.approx(80e-9))
    assert rise["t_sinh"] == pytest.approx(340.76e-9, abs=0.01e-9)
    assert rise["t_linear_part"] == pytest.approx(248.58e-9, abs=0.01e-9)
    assert rise["t_second"] == pytest.approx(-21.14e-9, abs=0.02e-9)
    assert fall["t_second"] == pytest.approx(-24.51e-9, abs=0.02e-9)
    assert rise["t_total"] == pytest.approx(329.62e-9, abs=0.02e-9)
    assert fall["t_total"] == pytest.approx(577.91e-9, abs=0.02e-9)


def test_held_error_integrates_the_gain():
    # Beta 0.5, A 2000 at 0.4 V rising in dB to 8000 at 0.8 V and flat to 1.2 V. The OTA's input
    # at OUT = 0.4 V is the integral of dv / A(v) over 0.4 V with A = 8000 4^(-v / 0.4 V):
    # 0.4 (1 - 1/4) / (2000 ln 4) = 0.1082 mV, so OUT sits 0.2164 mV above 0.4 V (0.2162 mV at
    # the held level itself), where A at the final level alone gives 0.3996 mV. At 1.2 V, flat
    # 8000: 0.4 / 8000 / 0.5 = 0.1 mV low (0.09998 mV at the held level).
    parameters = model.read_corner(CASES / "model_corner_good.json")
    parameters |= {"a_0v4": 2000.0, "a_0v8": 8000.0, "a_1v2": 8000.0, "c_s": 1e-12, "c_f": 1e-12, "c_x": 0.0}
    assert model.held_output(parameters, 0.4) - 0.4 == pytest.approx(0.21619e-3, abs=0.05e-6)
    assert 1.2 - model.held_output(parameters, 1.2) == pytest.approx(0.099975e-3, abs=0.05e-6)
    assert model.held_output(parameters, 0.8) == pytest.approx(0.8, abs=1e-12)


def test_noise_terms_hand_case():
    # 27 C: kT = 1.380649e-23 x 300.15 = 4.1440e-21 J. Gain 1, gamma_ota 4, C_S = C_F = 1 pF,
    # C_X 0.2 pF, C_o 1 pF with no switched load, ADC 0.5 pF: beta 0.4545, hold load 2.0455 pF,
    # sample load 2.2 pF, frozen gain 1.2.
    # hold 4 kT / (beta 2.0455 pF) = 1.7829e-8, sample 4 kT / 2.2 pF x 1.44 = 1.0850e-8,
    # S3 kT / 1.2 pF x 1.44 = 4.9728e-9, group A's S2 and S1 kT / 1 pF = 4.1440e-9 each, the ADC
    # switch kT / 0.5 pF = 8.2880e-9 V^2: 224.11 uV rms in all; groups B and C unused, no load switch
    parameters = model.read_corner(CASES / "model_corner_good.json")
    parameters |= {"temp_c": 27.0, "gamma_ota": 4.0, "c_s": 1e-12, "c_f": 1e-12, "c_x": 0.2e-12,
                   "c_o": 1e-12, "c_adc": 0.5e-12, "c_sw": 0.0}
    terms = model.noise_terms(parameters)
    expected = {"ota_hold": 1.7829e-8, "ota_sample": 1.0850e-8, "s3": 4.9728e-9, "s2_a": 4.1440e-9,
                "s1_a": 4.1440e-9, "adc_switch": 8.2880e-9, "s1_b": 0.0, "s2_b": 0.0, "s1_c": 0.0, "s2_c": 0.0,
                "load_switch": 0.0}
    assert set(terms) == set(expected)
    for name, value in expected.items():
        assert terms[name] == pytest.approx(value, rel=2e-4), name
    assert model.noise_total(parameters) == pytest.approx(224.11e-6, abs=0.01e-6)


def test_record_of_another_corner_is_refused():
    path = CASES / "model_corner_good.json"
    assert model.read_corner(path, "ss_hot", 1.62, 125.0)["temp_c"] == 125.0
    for corner, vdd, temp, message in (("ff_hot", None, None, "corner 'ss_hot', not 'ff_hot'"),
                                       ("ss_hot", 1.98, None, "vdd = 1.62 V, not 1.98 V"),
                                       ("ss_hot", 1.62, -40.0, "temp_c = 125 C, not -40 C")):
        with pytest.raises(model.CornerDataError) as error:
            model.read_corner(path, corner, vdd, temp)
        assert message in str(error.value)


def model_bench():
    """benches/model.py as a module, for its measures."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def write_phase(folder, rows):
    (folder / "model_gm.dat").write_text("frequency phase08\n" + "".join(f"{f:.6e} {p:.9e}\n" for f, p in rows))


def test_mirror_pole_known_phase(tmp_path):
    # Gm with one pole at 30 MHz: its lag at the hold crossover (Gm 100 uA/V, beta 0.5, C_out
    # 2 pF: tau 40 ns, 3.979 MHz) is atan(3.979 / 30), and the measure gives the pole back
    bench = model_bench()
    frequencies = [10 ** (k / 20) for k in range(0, 181)]
    write_phase(tmp_path, [(f, -math.atan(f / 30e6)) for f in frequencies])
    pole = bench.mirror_pole(tmp_path, 100e-6, 1e-12, 1e-12, 0.0, 1e-12, 0.5e-12)
    assert pole == pytest.approx(30e6, rel=2e-3)

    # A pole at 60 MHz reads twice as high: not a fixed answer
    write_phase(tmp_path, [(f, -math.atan(f / 60e6)) for f in frequencies])
    assert bench.mirror_pole(tmp_path, 100e-6, 1e-12, 1e-12, 0.0, 1e-12, 0.5e-12) == pytest.approx(60e6, rel=2e-3)

    # A lead in place of a lag, or a garbled row, is refused
    write_phase(tmp_path, [(f, math.atan(f / 30e6)) for f in frequencies])
    with pytest.raises(bench.BenchError, match="phase at the crossover"):
        bench.mirror_pole(tmp_path, 100e-6, 1e-12, 1e-12, 0.0, 1e-12, 0.5e-12)
    (tmp_path / "model_gm.dat").write_text("frequency phase08\n1e3 -0.01\n1e4 x\n")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.mirror_pole(tmp_path, 100e-6, 1e-12, 1e-12, 0.0, 1e-12, 0.5e-12)


# ---- the gains ------------------------------------------------------------------------

def gain_corner(gain, **changes):
    """The good record at another gain: C_F 1 pF, C_S G pF, 125 C, gamma_ota 10, ADC 0.5 pF."""
    parameters = model.read_corner(CASES / "model_corner_good.json")
    parameters |= {"gain": float(gain), "c_f": 1e-12, "c_s": gain * 1e-12, "c_adc": 0.5e-12, "temp_c": 125.0,
                   "gamma_ota": 10.0, "r_on_s2": 600.0, "r_on_s2_b": 650.0, "r_on_s2_c": 700.0}
    return parameters | changes


def test_network_at_gain_2():
    # Groups A and B, 1 pF each; C_X 0.22 pF, C_o 3.75 pF with the 1.5 pF that G <= 2 switches in.
    # beta = 1 / (2 + 1 + 0.22) = 0.310559; C_out = 3.75 + 0.5 + 1 (1 - 0.310559) = 4.939441 pF;
    # C_phi1 = 3.75 + 0.22 + 2 = 5.97 pF. R_B C_S: 500 x 2 pF = 1 ns through VCM's source, and each
    # plate's own S2, (600 x 1^2 + 650 x 1^2) / 2 ohm pF = 0.625 ns: 1.625 ns
    hold = model.network(gain_corner(2, c_x=0.22e-12, c_o=3.75e-12, c_sw=1.5e-12))
    assert hold["beta"] == pytest.approx(0.310559, abs=1e-6)
    assert hold["c_out"] == pytest.approx(4.939441e-12, abs=1e-18)
    assert hold["c_sample"] == pytest.approx(5.97e-12, abs=1e-18)
    assert hold["groups"] == {"a": pytest.approx(1e-12), "b": pytest.approx(1e-12)}
    assert hold["tau_b"] == pytest.approx(1.625e-9, abs=1e-15)


def test_network_at_gain_4():
    # Groups A, B of 1 pF and C of 2 pF; C_X 0.25 pF, C_o 2.2 pF, no switched load.
    # beta = 1 / (4 + 1 + 0.25) = 0.190476; C_out = 2.2 + 0.5 + 1 (1 - 0.190476) = 3.509524 pF;
    # C_phi1 = 2.2 + 0.25 + 4 = 6.45 pF. R_B C_S: 500 x 4 pF = 2 ns, and
    # (600 x 1 + 650 x 1 + 700 x 2^2) / 4 ohm pF = 1.0125 ns: 3.0125 ns (group C's own plate, twice
    # the others' on the same S2, carries the most)
    hold = model.network(gain_corner(4, c_x=0.25e-12, c_o=2.2e-12, c_sw=0.0))
    assert hold["beta"] == pytest.approx(0.190476, abs=1e-6)
    assert hold["c_out"] == pytest.approx(3.509524e-12, abs=1e-18)
    assert hold["c_sample"] == pytest.approx(6.45e-12, abs=1e-18)
    assert hold["groups"] == {"a": pytest.approx(1e-12), "b": pytest.approx(1e-12), "c": pytest.approx(2e-12)}
    assert hold["tau_b"] == pytest.approx(3.0125e-9, abs=1e-15)

    # One group alone is the gain-1 form (R_on + R_VCM) C_S
    assert model.network(gain_corner(1, c_x=0.2e-12, c_o=6e-12, c_sw=3.5e-12))["tau_b"] == pytest.approx(1.1e-9)


def test_full_scale_step_at_gain_4():
    # The same output step at every gain: VIN = 0.9 V (rise) and 0.7 V (fall) at gain 4. With C_S 4,
    # C_F 1, C_X 0, C_o 1, ADC 0.5 pF: X: 5 dX - dO = 4 (0.8 - 0.9) = -0.4; OUT: -dX + 2.5 dO =
    # 0.5 (0.4 - 0.8) = -0.2, so dX = 2.5 dO + 0.2, 11.5 dO = -1.4, dO = -0.121739 V: OUT starts at
    # 0.678261 V for a final 1.2 V, a step of 0.521739 V; the fall mirrors it
    assert model.full_scale_inputs(4) == (pytest.approx(0.9), pytest.approx(0.7))
    assert model.full_scale_inputs(2) == (pytest.approx(1.0), pytest.approx(0.6))
    parameters = gain_corner(4, c_x=0.0, c_o=1e-12, c_sw=0.0)
    rise, fall = model.rise(parameters), model.fall(parameters)
    assert rise["dv_eff"] == pytest.approx(0.521739, abs=1e-6)
    assert fall["dv_eff"] == pytest.approx(0.521739, abs=1e-6)
    assert rise["beta"] == pytest.approx(0.2)


def test_noise_terms_at_gain_4():
    # 125 C: kT = 1.380649e-23 x 398.15 = 5.49705e-21 J. Gain 4 with the network of
    # test_network_at_gain_4 (beta 0.190476, C_out 3.509524 pF, C_phi1 6.45 pF), gamma_ota 10;
    # frozen gain (C_S + C_X) / C_F = 4.25, squared 18.0625.
    #   hold         10 kT / (0.190476 x 3.509524 pF) = 5.49705e-20 / 6.68481e-13 = 8.22320e-8 V^2
    #   sample       10 kT / 6.45 pF x 18.0625 = 8.52256e-9 x 18.0625 = 1.53939e-7
    #   S3           kT / 4.25 pF x 18.0625 = 1.29342e-9 x 18.0625 = 2.33624e-8
    #   S1 and S2 of group A and of group B, kT / 1 pF (1 pF / 1 pF)^2 = 5.49705e-9 each
    #   S1 and S2 of group C, kT / 2 pF (2 pF / 1 pF)^2 = 1.09941e-8 each
    #   ADC switch   kT / 0.5 pF = 1.09941e-8
    #   load switch  0: both load switches open at gain 4
    # Sum 3.14504e-7 V^2: 560.81 uV rms on the ADC capacitor, 140.20 uV referred to the input
    terms = model.noise_terms(gain_corner(4, c_x=0.25e-12, c_o=2.2e-12, c_sw=0.0))
    expected = {"ota_hold": 8.22320e-8, "ota_sample": 1.53939e-7, "s3": 2.33624e-8,
                "s1_a": 5.49705e-9, "s2_a": 5.49705e-9, "s1_b": 5.49705e-9, "s2_b": 5.49705e-9,
                "s1_c": 1.09941e-8, "s2_c": 1.09941e-8, "adc_switch": 1.09941e-8, "load_switch": 0.0}
    assert set(terms) == set(expected)
    for name, value in expected.items():
        assert terms[name] == pytest.approx(value, rel=2e-5, abs=1e-20), name
    total = model.noise_total(gain_corner(4, c_x=0.25e-12, c_o=2.2e-12, c_sw=0.0))
    assert total == pytest.approx(560.81e-6, abs=0.01e-6)


def test_load_switch_noise_at_gain_2():
    # Gain 2, the network of test_network_at_gain_2 at 125 C: 1.5 pF behind the load switch.
    # Hold: C_a = C_out less it = 3.439441 pF, kT 1.5 / (3.439441 x 4.939441) / 1 pF = 4.85351e-10;
    # sample: C_a = C_phi1 less it = 4.47 pF, kT 1.5 / (4.47 x 5.97) / 1 pF = 3.08986e-10, frozen
    # (2.22)^2 = 4.9284 times: 1.52281e-9. In all 2.00816e-9 V^2, 44.81 uV rms
    terms = model.noise_terms(gain_corner(2, c_x=0.22e-12, c_o=3.75e-12, c_sw=1.5e-12))
    assert terms["load_switch"] == pytest.approx(2.00816e-9, rel=2e-5)
    assert (terms["s1_c"], terms["s2_c"]) == (0.0, 0.0)
    assert terms["s1_b"] == pytest.approx(5.49705e-9, rel=2e-5)


def write_record(path, parameters, corner="ss_hot"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model.corner_record(corner, parameters)))
    return path


def test_record_of_another_gain_is_refused(tmp_path):
    # A gain-4 record read where gain 1 is expected, as the corner check of finding M5
    four = gain_corner(4, c_x=0.25e-12, c_o=2.2e-12, c_sw=0.0)
    path = write_record(tmp_path / "ss_hot_gain_4" / "model.json", four)
    assert model.read_corner(path, "ss_hot", 1.62, 125.0, 4)["gain"] == 4.0
    with pytest.raises(model.CornerDataError, match="a record of gain 4, not gain 1"):
        model.read_corner(path, "ss_hot", 1.62, 125.0, 1)
    with pytest.raises(model.CornerDataError, match="a record of gain 4, not gain 2"):
        model.read_corner(path, "ss_hot", 1.62, 125.0, 2)

    # A record that names gain 4 but holds gain 1's capacitors was measured at another gain
    path = write_record(tmp_path / "mislabelled" / "model.json", four | {"c_s": 1e-12})
    with pytest.raises(model.CornerDataError, match="C_S / C_F = 1, not the gain 4"):
        model.read_corner(path, "ss_hot", 1.62, 125.0, 4)

    # No gain 3, and no record without its gain
    path = write_record(tmp_path / "three" / "model.json", four | {"gain": 3.0, "c_s": 3e-12})
    with pytest.raises(model.CornerDataError, match="gain 3 is not one of 1, 2, 4"):
        model.read_corner(path)
    path = write_record(tmp_path / "none" / "model.json", {k: v for k, v in four.items() if k != "gain"})
    with pytest.raises(model.CornerDataError, match="missing gain"):
        model.read_corner(path)


LIMIT_CORNERS = {"tt": ("tt", 1.8, 27.0), "ss_cold": ("ss", 1.62, -40.0), "ss_hot": ("ss", 1.62, 125.0),
                 "ff_hot": ("ff", 1.98, 125.0)}


def linearity_runs(folder, gains_corners):
    """Records of a run: {gain: [corners]}, each the good record moved to its corner and gain."""
    for gain, corners in gains_corners.items():
        for corner in corners:
            _, vdd, temp = LIMIT_CORNERS[corner]
            parameters = gain_corner(gain, vdd=vdd, temp_c=temp, c_x=0.2e-12, c_o=4e-12, c_sw=0.0)
            name = corner if gain == 1 else f"{corner}_gain_{gain}"
            write_record(folder / name / "model.json", parameters, corner)


def test_linearity_per_gain_and_not_run(tmp_path):
    sys.path.insert(0, str(ROOT / "model"))
    import linearity  # noqa: E402

    corners = {name: (vdd, temp) for name, (_, vdd, temp) in LIMIT_CORNERS.items()}
    assert linearity.corner_table() == corners

    # Gain 1 at every corner, gain 4 at ss_hot alone, no gain 2: gain 2 and gain 4's other
    # corners are written down as not run, each row in its place
    linearity_runs(tmp_path, {1: list(corners), 4: ["ss_hot"]})
    rows = linearity.collect(tmp_path, corners)
    assert [(row["gain"], row["corner"], row["status"]) for row in rows] == [
        (gain, corner, "run" if gain == 1 or (gain, corner) == (4, "ss_hot") else "not run")
        for gain in (1, 2, 4) for corner in linearity.CORNERS]
    text = linearity.record(rows, "runs", "a test", "abc")
    assert text.count("| not run | - | - | - | - |") == 7
    assert "| 4 | ss_hot | " in text and "| 2 | tt | not run |" in text

    # The transfer at gain 4 spans the same output codes: inputs a quarter as wide around VCM, and
    # the endpoint gain error against 4 is -1 / (1 + 1/(beta A)) small, as at gain 1
    four = next(row for row in rows if (row["gain"], row["corner"]) == (4, "ss_hot"))
    one = next(row for row in rows if (row["gain"], row["corner"]) == (1, "ss_hot"))
    assert -0.5 < four["gain_pct"] < one["gain_pct"] < 0
    vin, held = linearity.transfer(gain_corner(4, c_x=0.2e-12, c_o=4e-12, c_sw=0.0))

    # The folder that `signoff sim --at gain=4` names is read the same
    (tmp_path / "ss_hot_gain_4").rename(tmp_path / "ss_hot_gain_4.0")
    assert [row["status"] for row in linearity.collect(tmp_path, corners)] == [row["status"] for row in rows]
    assert vin[0] == pytest.approx(0.8 - 0.4 / 4 + model.LSB / 8) and held[-1] == pytest.approx(1.2, abs=2e-3)


def test_linearity_refuses_records_it_cannot_use(tmp_path):
    sys.path.insert(0, str(ROOT / "model"))
    import linearity  # noqa: E402

    corners = {name: (vdd, temp) for name, (_, vdd, temp) in LIMIT_CORNERS.items()}

    # A gain-1 corner missing stops the record: the model row runs gain 1 everywhere
    linearity_runs(tmp_path / "short", {1: ["tt", "ss_cold", "ss_hot"]})
    with pytest.raises(linearity.LinearityError, match="gain 1, ff_hot: .*no such file"):
        linearity.collect(tmp_path / "short", corners)

    # A gain-4 record filed as gain 2 is refused, not read as gain 2 nor skipped
    linearity_runs(tmp_path / "swapped", {1: list(corners), 4: ["ff_hot"]})
    (tmp_path / "swapped" / "ff_hot_gain_4").rename(tmp_path / "swapped" / "ff_hot_gain_2")
    with pytest.raises(linearity.LinearityError, match="gain 2, ff_hot: .*a record of gain 4, not gain 2"):
        linearity.collect(tmp_path / "swapped", corners)

    # Two runs of one gain and corner: which one the record means is not known
    linearity_runs(tmp_path / "twice", {1: list(corners), 4: ["ss_hot"]})
    shutil.copytree(tmp_path / "twice" / "ss_hot_gain_4", tmp_path / "twice" / "ss_hot_gain_4.0")
    with pytest.raises(linearity.LinearityError, match="two runs of gain 4 at ss_hot"):
        linearity.collect(tmp_path / "twice", corners)

    # A run folder without its record is a run that failed, not one that was not made
    linearity_runs(tmp_path / "failed", {1: list(corners)})
    (tmp_path / "failed" / "tt_gain_2").mkdir()
    with pytest.raises(linearity.LinearityError, match="gain 2, tt: .*no such file"):
        linearity.collect(tmp_path / "failed", corners)


def test_settle_deck_at_the_gain(tmp_path):
    # The model bench's copy of benches/settle.sp runs at the bench's gain, the deck's cells left out
    bench = model_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hoksa_ota a b\n.ends\n.subckt hoksa_sc a b\n.ends\n")
    deck = bench.settle_deck(tmp_path / "header.spice", netlist, 4)
    assert "\n.param gain=4\n" in deck and ".param gain=1" not in deck
    assert "hoksa_ota.spice" not in deck and "hoksa_sc.spice" not in deck and "hoksa_clkgen.spice" in deck
    assert bench.selects(1) == (0, 0) and bench.selects(2) == (1, 0) and bench.selects(4) == (1, 1)
