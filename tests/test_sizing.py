"""Sizing tables and the sinh settling equation, without ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))
import size_ota  # noqa: E402
import tables as T  # noqa: E402

GMID_HEADER = ",".join(T.GMID_COLUMNS)


def wrdata(name, rows=3):
    """The tiny sweep cases: vectors a and b over v-sweep 0 to 0.2 V."""
    return T.parse_wrdata(str(CASES / name), ["a", "b"], rows, "v-sweep", (0.0, 0.2))


def raises_at(fn, path, line, text):
    """fn fails with a TableError naming the file, the line (0: none) and text."""
    with pytest.raises(T.TableError) as e:
        fn()
    msg = str(e.value)
    where = f"{path}:{line}:" if line else f"{path}:"
    assert msg.startswith(where), msg
    assert text in msg, msg
    return msg


# ---- wrdata sweep files --------------------------------------------------------------

def test_good_sweep_reads():
    d = wrdata("sizing_good.txt")
    assert list(d) == ["v-sweep", "a", "b"]
    assert np.allclose(d["v-sweep"], [0.0, 0.1, 0.2])
    assert np.allclose(d["a"], [1.0, 1.5, 2.0])
    assert np.allclose(d["b"], [2.0, 2.5, 3.0])
    assert list(d.line) == [2, 3, 4]


def test_empty_sweep_fails():
    raises_at(lambda: wrdata("sizing_empty.txt"), CASES / "sizing_empty.txt", 0, "empty")


def test_missing_sweep_fails(tmp_path):
    p = tmp_path / "absent.txt"
    raises_at(lambda: T.parse_wrdata(str(p), ["a"], 3), p, 0, "missing")


def test_garbled_sweep_fails():
    raises_at(lambda: wrdata("sizing_garbled.txt"), CASES / "sizing_garbled.txt", 3,
              "non-numeric field 'x2.5'")


def test_short_sweep_fails():
    raises_at(lambda: wrdata("sizing_short.txt"), CASES / "sizing_short.txt", 3,
              "2 data rows, expected 3")


def test_missing_column_fails():
    raises_at(lambda: wrdata("sizing_nocol.txt"), CASES / "sizing_nocol.txt", 1,
              "column 'b' missing")


def test_bad_row_fails():
    raises_at(lambda: wrdata("sizing_badrow.txt"), CASES / "sizing_badrow.txt", 3,
              "2 fields, expected 3")


def test_wrong_scale_fails():
    p = CASES / "sizing_good.txt"
    raises_at(lambda: T.parse_wrdata(str(p), ["a"], 3, "time"), p, 1, "expected 'time'")


def test_sweep_stopped_early_fails():
    # the right row count but the sweep ends short of its last point
    p = CASES / "sizing_good.txt"
    raises_at(lambda: T.parse_wrdata(str(p), ["a"], 3, "v-sweep", (0.0, 0.3)), p, 4,
              "expected 0.3")


def test_non_finite_sweep_fails(tmp_path):
    p = tmp_path / "nan.txt"
    p.write_text(" v-sweep a\n 0.0 1.0\n 0.1 nan\n")
    raises_at(lambda: T.parse_wrdata(str(p), ["a"], 2), p, 3, "non-finite")


def test_zero_current_in_gmid_sweep_fails(tmp_path):
    model = "sky130_fd_pr__nfet_01v8"
    cols = [T.dev_vec(f"xm{k}", model, q) for k in range(len(T.GMID_L)) for q in T.GMID_PARAMS]
    rows = [" ".join(["0.0"] + ["1e-6"] * len(cols)), " ".join(["0.1"] + ["1e-6"] * len(cols))]
    rows[1] = rows[1].replace("1e-6", "0", 1)     # id of the first length is zero
    p = tmp_path / "gmid.txt"
    p.write_text(" v-sweep " + " ".join(cols) + "\n" + "\n".join(rows) + "\n")
    d = T.parse_wrdata(str(p), cols, 2, "v-sweep")
    raises_at(lambda: T.gmid_rows(d, model), p, 3, "zero")


def test_ngspice_error_in_log_fails(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("Circuit: x\nError: no such vector nonexist\nNo. of Data Rows : 3\n")
    raises_at(lambda: T.check_log(str(p)), p, 2, "no such vector")
    q = tmp_path / "ok.log"
    q.write_text("Warning: Pdibl1 = -0.05 is negative.\nNo. of Data Rows : 3\n")
    T.check_log(str(q))


# ---- gm/ID tables --------------------------------------------------------------------

def gmid_table(tmp_path, edit=None):
    """A well-formed table of every length, with an optional edit of its lines."""
    lines = [GMID_HEADER]
    for L in T.GMID_L:
        for j in range(T.GMID_MIN_ROWS):
            vgs = 0.3 + 0.05 * j
            lines.append(f"{L},{vgs:.3f},{1e-9 * 3 ** j:.4g},{25 - 2 * j},50,1e9,0.1,1e-15")
    if edit:
        lines = edit(lines)
    p = tmp_path / "gmid.csv"
    p.write_text("\n".join(lines) + "\n")
    return p


def test_good_gmid_table_reads(tmp_path):
    t = T.read_gmid_csv(str(gmid_table(tmp_path)))
    assert sorted(t) == T.GMID_L
    assert len(t[1.0]["vgs"]) == T.GMID_MIN_ROWS
    row = T.at_gmid(t[1.0], 20.0)
    assert row["vgs"] == pytest.approx(0.425)


def test_garbled_gmid_table_fails():
    p = CASES / "sizing_gmid_garbled.csv"
    raises_at(lambda: T.read_gmid_csv(str(p)), p, 3, "non-numeric field 'abc'")


def test_missing_gmid_table_fails(tmp_path):
    p = tmp_path / "gmid_nfet_ss_hot.csv"
    raises_at(lambda: T.read_gmid_csv(str(p)), p, 0, "table missing")


def test_empty_gmid_table_fails(tmp_path):
    p = tmp_path / "empty.csv"
    p.write_text("")
    raises_at(lambda: T.read_gmid_csv(str(p)), p, 0, "empty")


def test_gmid_header_fails(tmp_path):
    p = gmid_table(tmp_path, lambda ls: [ls[0].replace("gm_id", "gmid")] + ls[1:])
    raises_at(lambda: T.read_gmid_csv(str(p)), p, 1, "header")


def test_gmid_short_row_fails(tmp_path):
    p = gmid_table(tmp_path, lambda ls: ls[:5] + [ls[5].rsplit(",", 1)[0]] + ls[6:])
    raises_at(lambda: T.read_gmid_csv(str(p)), p, 6, "7 fields, expected 8")


def test_gmid_nan_fails(tmp_path):
    p = gmid_table(tmp_path, lambda ls: ls[:4] + [ls[4].replace(",50,", ",nan,")] + ls[5:])
    raises_at(lambda: T.read_gmid_csv(str(p)), p, 5, "non-finite")


def test_gmid_unknown_length_fails(tmp_path):
    p = gmid_table(tmp_path, lambda ls: ls[:3] + ["0.35" + ls[3][4:]] + ls[4:])
    raises_at(lambda: T.read_gmid_csv(str(p)), p, 4, "L = 0.35 um")


def test_gmid_lengths_hold_the_cells():
    # the OTA's pair (0.7 um) and NMOS mirror (3 um) lengths are table lengths
    for L in (0.7, 3.0):
        assert any(math.isclose(L, x) for x in T.GMID_L)


def test_gmid_truncated_table_fails(tmp_path):
    p = gmid_table(tmp_path, lambda ls: ls[:-3])
    raises_at(lambda: T.read_gmid_csv(str(p)), p, 0, "L = 4.0 um has 7 rows")


def test_gmid_vgs_not_rising_fails(tmp_path):
    p = gmid_table(tmp_path, lambda ls: ls[:3] + [ls[2]] + ls[4:])
    raises_at(lambda: T.read_gmid_csv(str(p)), p, 4, "does not rise")


def test_at_gmid_takes_strong_inversion_side():
    # a weak-inversion bump (as the pfet at ss, -40 C has): 20 is crossed three times
    t = {"vgs": np.array([0.2, 0.4, 0.6, 0.8, 1.0]),
         "gm_id": np.array([30.0, 18.0, 22.0, 15.0, 10.0])}
    assert T.at_gmid(t, 20.0)["vgs"] == pytest.approx(0.6 + 0.2 * 2 / 7)
    assert T.at_gmid(t, 31.0) is None


# ---- channel-noise (gamma) tables ---------------------------------------------------

def gamma_table(tmp_path, edit=None):
    """A well-formed gamma.csv of every corner and role, with an optional edit of its lines."""
    lines = [",".join(T.GAMMA_COLUMNS)]
    for c, (_, temp) in T.GAMMA_CORNERS.items():
        for role, gam, gmid in (("pair", 1.5, 17.0), ("nmirror", 2.3, 12.5), ("pmirror", 0.9, 11.0)):
            model = "sky130_fd_pr__pfet_01v8" if role == "pmirror" else "sky130_fd_pr__nfet_01v8"
            lines.append(f"{c},{temp},{role},xm1,{model},10,1,2,0.5,1e-05,0.6,{gmid*1e-5:g},"
                         f"{gmid},5e-24,{gam},1e6")
    if edit:
        lines = edit(lines)
    p = tmp_path / "gamma.csv"
    p.write_text("\n".join(lines) + "\n")
    return p


def test_good_gamma_table_reads(tmp_path):
    g = T.read_gamma_csv(str(gamma_table(tmp_path)))
    assert sorted(g) == sorted(T.GAMMA_CORNERS)
    assert g["ss_hot"]["nmirror"]["gamma"] == pytest.approx(2.3)
    assert g["tt"]["pmirror"]["model"] == "sky130_fd_pr__pfet_01v8"


def test_garbled_gamma_table_fails():
    p = CASES / "sizing_gamma_garbled.csv"
    raises_at(lambda: T.read_gamma_csv(str(p)), p, 5, "non-numeric field '1.5x6' in column gamma")


def test_missing_gamma_table_fails(tmp_path):
    p = tmp_path / "gamma.csv"
    raises_at(lambda: T.read_gamma_csv(str(p)), p, 0, "table missing")


def test_gamma_header_fails(tmp_path):
    p = gamma_table(tmp_path, lambda ls: [ls[0].replace("gamma", "gam")] + ls[1:])
    raises_at(lambda: T.read_gamma_csv(str(p)), p, 1, "header")


def test_gamma_short_row_fails(tmp_path):
    p = gamma_table(tmp_path, lambda ls: ls[:3] + [ls[3].rsplit(",", 1)[0]] + ls[4:])
    raises_at(lambda: T.read_gamma_csv(str(p)), p, 4, "15 fields, expected 16")


def test_gamma_missing_role_fails(tmp_path):
    p = gamma_table(tmp_path, lambda ls: ls[:-1])
    raises_at(lambda: T.read_gamma_csv(str(p)), p, 0, "ff_hot pmirror missing")


def test_gamma_repeated_row_fails(tmp_path):
    p = gamma_table(tmp_path, lambda ls: ls + [ls[2]])
    raises_at(lambda: T.read_gamma_csv(str(p)), p, len(T.GAMMA_CORNERS) * 3 + 2, "appears twice")


def test_gamma_wrong_temperature_fails(tmp_path):
    p = gamma_table(tmp_path, lambda ls: ls[:4] + [ls[4].replace("ss_hot,125,", "ss_hot,27,")] + ls[5:])
    raises_at(lambda: T.read_gamma_csv(str(p)), p, 5, "temp 27 C")


def test_gamma_negative_fails(tmp_path):
    p = gamma_table(tmp_path, lambda ls: ls[:1] + [ls[1].replace(",1.5,", ",-1.5,")] + ls[2:])
    raises_at(lambda: T.read_gamma_csv(str(p)), p, 2, "gamma must be positive")


def test_gamma_fit_separates_flicker():
    # S = 6e-24 + 3e-18 / f over 10 to 40 MHz: white part and K recovered, exact fit
    f = np.array([10e6, 20e6, 30e6, 40e6])
    sw, k, res = T.gamma_fit(f, 6e-24 + 3e-18 / f)
    assert sw == pytest.approx(6e-24, rel=1e-9)
    assert k == pytest.approx(3e-18, rel=1e-9)
    assert res < 1e-9


def test_eta_sums_the_mirror_devices(tmp_path):
    g = T.read_gamma_csv(str(gamma_table(tmp_path)))
    # A1 = A3 = 1: eta = (4 g_p + 2 g_n) / (2 g_1), g_k = gamma_k (gm/ID)_k
    want = (4 * 0.9 * 11.0 + 2 * 2.3 * 12.5) / (2 * 1.5 * 17.0)
    assert size_ota.eta_measured(1.0, 1.0, 17.0, g, "ss_hot") == pytest.approx(want)
    # A3 = 2, A1 = 1: PMOS diodes and pair scale with A3^2, the NMOS path with A3^2/A1 + A3
    want2 = (2 * 4 * 9.9 + (4 + 2) * (9.9 + 28.75)) / (2 * 4 * 25.5)
    assert size_ota.eta_measured(1.0, 2.0, 17.0, g, "ss_hot") == pytest.approx(want2)
    g_ota = size_ota.gamma_measured(1.0, 1.0, 17.0, g)["ff_hot"][2]
    assert g_ota == pytest.approx(2 * 1.5 * (1 + want))


def test_noise_factor_terms_with_mirror_gain_two(tmp_path):
    g = T.read_gamma_csv(str(gamma_table(tmp_path)))
    # 1:2 PMOS mirrors, 1:1 NMOS mirror: pair and diodes 2 B^2 = 8 times, each copy pair 2 times
    terms = size_ota.noise_factor_terms(2.0, 2.0, 17.0, g, "ss_hot")
    assert terms["pair"] == pytest.approx(8 * 1.5 * 17.0)
    assert terms["PMOS diodes"] == pytest.approx(8 * 9.9)
    assert terms["inner copy, NMOS diode"] == pytest.approx(2 * (9.9 + 28.75))
    assert terms["output PMOS, NMOS"] == pytest.approx(2 * (9.9 + 28.75))
    want = (8 * 9.9 + 4 * (9.9 + 28.75)) / (8 * 1.5 * 17.0)
    assert size_ota.eta_measured(2.0, 2.0, 17.0, g, "ss_hot") == pytest.approx(want)
    # the gain raises the noise factor by less than B: eta falls as B rises
    assert want < size_ota.eta_measured(1.0, 1.0, 17.0, g, "ss_hot")


def test_cap_low_raises_the_noise():
    low = size_ota.noise_total(size_ota.noise_terms(2e-12, 10.0, 125.0, 0.875))
    high = size_ota.noise_total(size_ota.noise_terms(2e-12, 10.0, 125.0, 1.134))
    assert low > size_ota.noise_total(size_ota.noise_terms(2e-12, 10.0, 125.0)) > high


# ---- netlist reading -----------------------------------------------------------------

def test_read_instance(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text("* c\n.subckt c a b\nxm1 a b a a sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4\n"
                 "+ ad=4.64\nxc1 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03\n.ends\n")
    m = T.read_instance(str(p), "xm1")
    assert (m["model"], m["w"], m["l"], m["nf"], m["ad"], m["line"]) == \
        ("sky130_fd_pr__nfet_01v8", 32.0, 1.0, 4.0, 4.64, 3)
    assert T.instances(str(p), "xc") == ["xc1"]
    raises_at(lambda: T.read_instance(str(p), "xm9"), p, 0, "xm9 not found")


def test_ota_cell_reads_the_cells(tmp_path):
    # the cells' structure: tail 20/5 x 5 uA, A3 from xm6/xm4, C_L two 24.86 um MIM units
    ota = tmp_path / "ota.spice"
    dev = "ad=1 as=1 pd=1 ps=1"
    ota.write_text("* ota\n.subckt ota VDD VSS\n"
                   f"xm0 t nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 {dev}\n"
                   f"xm1 d1 a t VSS sky130_fd_pr__nfet_01v8 w=44 l=0.7 nf=4 {dev}\n"
                   f"xm2 d2 b t VSS sky130_fd_pr__nfet_01v8 w=44 l=0.7 nf=4 {dev}\n"
                   f"xm3 s3 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 {dev}\n"
                   f"xm4 s4 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 {dev}\n"
                   f"xm5 s5 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 {dev}\n"
                   f"xm6 s6 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=3 {dev}\n"
                   f"xm7 s7 d5 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=3 nf=3 {dev}\n"
                   f"xm8 s8 d5 VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=3 nf=3 {dev}\n.ends\n")
    bias = tmp_path / "bias.spice"
    bias.write_text(f"* bias\nxmb1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 {dev}\n")
    sc = tmp_path / "sc.spice"
    sc.write_text("* sc\nxcl1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.86 l=24.86\n"
                  "xcl2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.86 l=24.86\n")
    c = T.ota_cell(str(ota), str(bias), str(sc))
    assert c["Ib"] == pytest.approx(10e-6)
    assert (c["a1"], c["a3"], c["an"]) == pytest.approx((1.0, 1.5, 1.5))
    assert c["c_l"] == pytest.approx(2 * 2e-15 * 25.01 ** 2)
    assert (c["L"], c["nf"]) == (0.7, 4)
    assert c["noise_dev"]["nmirror"][1:] == ("xm7", pytest.approx(10e-6))
    # a load capacitor that is not a MIM unit is refused
    sc.write_text("* sc\nxcl1 OUT VSS sky130_fd_pr__cap_var_lvt w=24.86 l=24.86\n")
    raises_at(lambda: T.ota_cell(str(ota), str(bias), str(sc)), sc, 2, "not a MIM")


# ---- settling and the capacitor network ----------------------------------------------

def test_sinh_settling_tends_to_linear():
    eps = 5.5e-4
    for b in (1e-3, 1e-2):
        assert size_ota.t_settle(1.0, b, eps) == pytest.approx(math.log(1 / eps), rel=1e-4)
    assert size_ota.t_linear(1.0, eps) == pytest.approx(7.505, abs=1e-3)


def test_sinh_settling_known_value():
    # B = 4, eps = 5.5e-4: ln(sinh 4 / sinh 0.0022) = ln(27.2899 / 0.0022000) = 9.426
    t = size_ota.t_settle(1.0, 4.0, 5.5e-4)
    assert t == pytest.approx(9.426, abs=2e-3)
    # the architecture's "about 9.6 tau" is this value rounded up by 1.8 %
    assert t == pytest.approx(9.6, rel=0.02)
    # longer than the linear estimate, and more so as B grows
    assert t > size_ota.t_linear(1.0, 5.5e-4)
    assert size_ota.t_settle(1.0, 6.0, 5.5e-4) > t


def test_sizing_inverts_settling():
    # size_for gives the Gm whose tau settles in exactly T_TARGET through t_settle
    c_l, a3, gmid = 1e-12, 1.5, 18.0
    gm, i_b = size_ota.size_for(c_l, a3, gmid)
    dv = size_ota.dv_eff(c_l)
    b = size_ota.b_settle(dv, gm / (2 * a3 * i_b))
    tau = size_ota.c_out(c_l) / (size_ota.beta() * gm)
    assert size_ota.t_settle(tau, b, size_ota.ERR / dv) == pytest.approx(size_ota.T_TARGET)
    assert gm == pytest.approx(a3 * gmid * i_b)


def test_network_matches_the_architecture():
    assert size_ota.beta() == pytest.approx(0.465, abs=1e-3)
    assert size_ota.dv_eff(0.0) == pytest.approx(0.73, abs=0.005)
    assert size_ota.c_out(0.0) == pytest.approx(1.185e-12, rel=1e-3)


# ---- the gain table (sizing/size_gain.py) --------------------------------------------

import size_gain  # noqa: E402


def test_loop_noise_without_switch_is_kt_gamma_over_beta_c():
    """A one-pole loop: the integral of S_vn |Gm / (beta Gm + s C)|^2 is kT gamma / (beta C)."""
    kt = size_gain.M.K_B * 398.15
    ota, sw = size_gain.loop_noise(gm=300e-6, gamma=10.0, b_loop=0.25, c_fixed=4e-12, c_sw=0.0, kt=kt)
    assert sw == 0.0
    assert ota == pytest.approx(kt * 10.0 / (0.25 * 4e-12), rel=2e-3)


def test_loop_noise_small_switch_resistance_is_one_load():
    """With R_sw C_sw far under the loop's tau the switched part is simply load, and its own
    4kTR, a kT/C like any resistor's, reaches OUT as kT C_sw / (C_h (C_sw + C_h)) above the loop's
    band, where C_h and C_sw share it."""
    kt = size_gain.M.K_B * 398.15
    size_gain_r = size_gain.R_SW
    try:
        size_gain.R_SW = 10.0
        ota, sw = size_gain.loop_noise(300e-6, 10.0, 0.25, 2e-12, 2e-12, kt)
    finally:
        size_gain.R_SW = size_gain_r
    assert ota == pytest.approx(kt * 10.0 / (0.25 * 4e-12), rel=5e-3)
    assert sw == pytest.approx(kt * 2e-12 / (2e-12 * 4e-12), rel=0.02)


def test_ekv_scale_is_linear_in_weak_inversion_and_one_at_k1():
    assert size_gain.ekv_gm_scale(20.0, 125.0, 1.0) == pytest.approx(1.0)
    # deep weak inversion (gm/ID at its peak) keeps gm proportional to the current
    peak = 1 / (size_gain.N_SLOPE * size_gain.M.K_B * 398.15 / 1.602176634e-19)
    assert size_gain.ekv_gm_scale(0.999 * peak, 125.0, 2.0) == pytest.approx(2.0, rel=0.01)
    # moderate inversion gives less than proportional
    assert size_gain.ekv_gm_scale(15.0, 125.0, 2.0) < 1.8


def test_cx_takes_off_the_groups_a_gain_uses():
    """The record's C_X is gain 1's, with groups B and C tied to X; a gain that uses a group takes
    its share off and leaves its tie's junction."""
    p = {"c_x": 200e-15}
    g1, g2, g4 = (size_gain.c_x(p, g) for g in (1, 2, 4))
    assert g1 == pytest.approx(200e-15)
    assert g1 > g2 > g4
    assert g1 - g4 == pytest.approx(size_gain.CX_UNUSED["B"] + size_gain.CX_UNUSED["C"] - 2 * size_gain.CX_TIE)
