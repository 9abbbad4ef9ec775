"""Model equations and corner data against hand-worked cases."""

import math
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
    # 27 C: kT = 1.380649e-23 x 300.15 = 4.1440e-21 J. gamma_ota 4, C_S = C_F = 1 pF, C_X 0.2 pF,
    # C_o 1 pF, ADC 0.5 pF: beta 0.4545, hold load 2.0455 pF, sample load 2.2 pF, frozen gain 1.2.
    # hold 4 kT / (beta 2.0455 pF) = 1.7829e-8, sample 4 kT / 2.2 pF x 1.44 = 1.0850e-8,
    # S3 kT / 1.2 pF x 1.44 = 4.9728e-9, S2 and S1 kT / 1 pF = 4.1440e-9 each, the ADC switch
    # kT / 0.5 pF = 8.2880e-9 V^2: 224.11 uV rms in all
    parameters = model.read_corner(CASES / "model_corner_good.json")
    parameters |= {"temp_c": 27.0, "gamma_ota": 4.0, "c_s": 1e-12, "c_f": 1e-12, "c_x": 0.2e-12,
                   "c_o": 1e-12, "c_adc": 0.5e-12}
    terms = model.noise_terms(parameters)
    expected = {"ota_hold": 1.7829e-8, "ota_sample": 1.0850e-8, "s3": 4.9728e-9, "s2": 4.1440e-9,
                "s1": 4.1440e-9, "adc_switch": 8.2880e-9}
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
