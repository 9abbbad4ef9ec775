"""Model bench at one corner and one gain.

Runs in signoff's command-bench setting: $SIGNOFF_HEADER (models, temperature, vdd) and
$SIGNOFF_NETLIST (the blocks, the OTA and bias extracted) are included by every deck written
here, and ngspice runs one thread in $SIGNOFF_DIR. The gain is $SIGNOFF_GAIN, a row's
at = {gain = 4}, else 1: the hold network, the clock generator's selects and the settle deck are
set to it. Figures go to stdout as "name = value", progress to stderr.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))
import hoksa_model as model  # noqa: E402
from measure import gain_error_pct, gains  # noqa: E402
import tables  # noqa: E402

OTA_CELL = ROOT / "cells" / "hoksa_ota.spice"
BIAS_CELL = ROOT / "cells" / "hoksa_bias.spice"
SC_CELL = ROOT / "cells" / "hoksa_sc.spice"
SETTLE_DECK = ROOT / "benches" / "settle.sp"
SETTLE_POST = ROOT / "benches" / "post_settle.py"
ADC_LOAD = ROOT / "benches" / "adc_load.spice"
CAP_FREQUENCY = 1e5          # Hz, capacitances read where every switch and source is a short
NOISE_BAND = (0.5e6, 5e6)    # Hz, white part of the OTA's input noise, under the mirror pole
NOISE_FIT_RESIDUAL = 0.05    # relative, white-plus-1/f fit
GAIN_OUTPUTS = (0.4, 0.6, 0.8, 1.0, 1.2)  # V, the gain bench's held output levels, VIN = VCM + (OUT - VCM) / G
DIODE_STEP = 0.05            # relative current step of the diode gm measure
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                        r"no such vector|failed!|Unable to open|^Undefined parameter|is not a valid")


class BenchError(Exception):
    """A simulation or measure of this bench that failed."""


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def setting():
    """Run folder, header, netlist, corner name, supply and temperature from signoff's environment."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def gain_setting():
    """The gain of this run: $SIGNOFF_GAIN as a row's at = {gain = G} sets it, else 1 (the decks' default)."""
    word = os.environ.get("SIGNOFF_GAIN", "1")
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"SIGNOFF_GAIN={word!r} is not a number") from None
    if value not in model.GAINS:
        raise BenchError(f"SIGNOFF_GAIN={word!r} is not one of the gains {model.GAINS}")
    return int(value)


def selects(gain):
    """(group B used, group C used) at gain: 1 or 0, as the sequencer's SELB and SELC give them."""
    used = model.GROUPS[gain]
    return int("b" in used), int("c" in used)


def run_ngspice(folder, name, text):
    """Write and run one deck in folder; its log text, refused on any error line."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    progress(f"ngspice {deck.name}")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = [line.strip() for line in output.split("\n") if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice exit {done.returncode}; {'; '.join(errors[:3]) or 'see ' + str(log)}")
    return output


def read_parameters(output, names, source):
    """The lines 'param NAME VALUE' that a deck echoes, every one of names present and finite."""
    found = {}
    for match in re.finditer(r"(?m)^param (\w+) (\S+)\s*$", output):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"{source}: {match[1]} = {match[2]!r} is not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    return found


def includes(header, netlist):
    return f'.include "{header}"\n.include "{netlist}"\n.include "{ADC_LOAD}"\n'


def device_line(name, drain, gate, source, bulk, cell, instance):
    """An instance with the drawn device's model, size and junctions, on other nodes."""
    device = tables.read_instance(str(cell), instance)
    sizes = " ".join(f"{key}={device[key]:g}" for key in ("w", "l", "nf", "ad", "as", "pd", "ps") if key in device)
    return f"{name} {drain} {gate} {source} {bulk} {device['model']} {sizes}"


def switch_instance(name, group):
    """hoksa_sc with one group's S1 and S2 closed and every other switch open, its plate's on-resistance
    read at 0.8 V: 10 mV from VIN through S1 and S2 to VCM, the plate read between them."""
    closed = {"a": "ron1 0 0 ron1 ron1 0", "b": "0 sup 0 sup 0 sup", "c": "0 sup 0 sup 0 sup"}[group]
    phases = {group_name: ("ron1 0 ron1" if group_name == group else "0 sup 0") for group_name in ("b", "c")}
    ties = {group_name: ("sup 0" if group_name == group else "0 sup") for group_name in ("b", "c")}
    return (f"vrin{group} rin{group} 0 0.81\n"
            f"{name} sup 0 rin{group} rcm rx rx {closed} {phases['b']} {phases['c']} {ties['b']} {ties['c']} hoksa_sc")


def blocks_deck(header, netlist, vdd, currents, gain):
    """OTA gain, Gm, mirror pole, slew currents, noise; the hold network's capacitances at the gain;
    each group's S2; diode gm."""
    i_b, i_n = currents
    gsb, gsc = selects(gain)
    low, high = 1 - DIODE_STEP / 2, 1 + DIODE_STEP / 2
    diodes = []
    for tag, scale in (("lo", low), ("hi", high)):
        diodes += [
            device_line(f"xdn1{tag}", f"dn1{tag}", f"dn1{tag}", "0", "0", OTA_CELL, "xm1"),
            f"idn1{tag} 0 dn1{tag} {i_b * scale:.6e}",
            device_line(f"xdp{tag}", f"dp{tag}", f"dp{tag}", "sup", "sup", OTA_CELL, "xm3"),
            f"idp{tag} dp{tag} 0 {i_b * scale:.6e}",
            device_line(f"xdn7{tag}", f"dn7{tag}", f"dn7{tag}", "0", "0", OTA_CELL, "xm7"),
            f"idn7{tag} 0 dn7{tag} {i_n * scale:.6e}",
        ]
    w = 2 * math.pi * CAP_FREQUENCY
    return f"""model blocks: OTA, hold network, S2 and mirror devices at one corner
{includes(header, netlist)}
* one OTA with its bias, INP at VCM as in the circuit
.subckt otabias SUP INN OUT VSSP
rsup SUP vdd 1
xib SUP ibias ibias_source
ven en 0 {{vdd}}
vinp inp 0 0.8
xbias vdd 0 ibias en nbias ncas pcas hoksa_bias
xota vdd VSSP inp INN OUT nbias ncas pcas hoksa_ota
.ends otabias

* open-loop gain at LEVEL: INN follows OUT shifted by 0.8 - LEVEL through 1 Gohm, the AC input
* through 1 F; a hold-phase load at OUT (the DC gain and the input-referred noise do not depend on it)
.subckt gainslice SUP OUT INN AC LEVEL=0.8
xo SUP INN OUT 0 otabias
eloop fb 0 OUT 0 1
vshift sh fb {{0.8 - LEVEL}}
rloop sh INN 1g noisy=0
cac INN AC 1
cl OUT 0 6.7p
.ends gainslice

* hold network: S2 closed, S1 and S3 open, the ADC switch as HOLD gives, precharge open; GSB and
* GSC 1 where group B or C is in use, as the clock generator gives the gain: a used group's S2
* closed with P2, an unused group's switches open and its plate tied to X, the load at OUT switched
.subckt holdslice SUP X OUT CMSRC HOLD HOLDB gsb=0 gsc=0
xo SUP X OUT 0 otabias
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp1e p1e 0 0
vp1eb p1eb 0 {{vdd}}
vp2 p2 0 {{vdd}}
vp2b p2b 0 0
vpb1 pb1 0 0
vpb1b pb1b 0 {{vdd}}
vpb2 pb2 0 {{gsb * vdd}}
vpc1 pc1 0 0
vpc1b pc1b 0 {{vdd}}
vpc2 pc2 0 {{gsc * vdd}}
vgb gb 0 {{gsb * vdd}}
vgbn gbn 0 {{(1 - gsb) * vdd}}
vgc gc 0 {{gsc * vdd}}
vgcn gcn 0 {{(1 - gsc) * vdd}}
vin vin 0 0.8
rcm CMSRC vcm 500
xsc vdd 0 vin vcm X OUT p1 p1b p1e p1eb p2 p2b pb1 pb1b pb2 pc1 pc1b pc2 gb gbn gc gcn hoksa_sc
* X's 30 um from the arrays to the OTA's input, in the top (cells/hoksa.spice)
cw_x X 0 3f
rsupa SUP vdd 1
xadc vdd 0 OUT HOLD HOLDB 0 vdd vpre adc adc_load
vpre vpre 0 0.8
.ends holdslice

vsup sup 0 {{vdd}}

* Gm at OUT = 0.4, 0.8, 1.2 V: output current into a source at the level, AC on INN
vig04 ig04 0 dc 0.8 ac 1
vog04 og04 0 0.4
xg04 sup ig04 og04 0 otabias
vig08 ig08 0 dc 0.8 ac 1
vog08 og08 0 0.8
xg08 sup ig08 og08 0 otabias
vig12 ig12 0 dc 0.8 ac 1
vog12 og12 0 1.2
xg12 sup ig12 og12 0 otabias

* open-loop gain at the same levels; the 0.8 V one also gives the input noise
vac04 ac04 0 dc 0 ac 1
xa04 sup oa04 ia04 ac04 gainslice level=0.4
vac08 ac08 0 dc 0 ac 1
xa08 sup oa08 ia08 ac08 gainslice level=0.8
vac12 ac12 0 dc 0 ac 1
xa12 sup oa12 ia12 ac12 gainslice level=1.2

* slewing: INN 0.8 V off INP, OUT at VCM; the tail from the VSS pin when sourcing
vinso inso 0 0
voso oso 0 0.8
vsso vsso 0 0
xso sup inso oso vsso otabias
vinsi insi 0 1.6
vosi osi 0 0.8
xsi sup insi osi 0 otabias

* capacitances at gain {gain}: AC on X with OUT held (C_S and the whole of X), AC on OUT with X held
* (C_F, OUT's own), ADC switch closed and open. C_F is read at X, since the OTA's output current
* reaches OUT. The last instance is gain 4's network, whose load switches are both open: OUT's own
* capacitance less its is the load that the gain switches in
vxx xx 0 dc 0.8 ac 1
vox ox 0 0.8
vcx cx 0 0.8
vholdon hon 0 {{vdd}}
vholdoff hoff 0 0
xcx sup xx ox cx hon hoff holdslice gsb={gsb} gsc={gsc}
vxo xo 0 0.8
voo oo 0 dc 0.8 ac 1
vco co 0 0.8
xco sup xo oo co hon hoff holdslice gsb={gsb} gsc={gsc}
vxn xn 0 0.8
von on 0 dc 0.8 ac 1
vcn cn 0 0.8
xcn sup xn on cn hoff hon holdslice gsb={gsb} gsc={gsc}
vxw xw 0 0.8
vow ow 0 dc 0.8 ac 1
vcw cw 0 0.8
xcw sup xw ow cw hoff hon holdslice gsb=1 gsc=1

* each group's S2 at 0.8 V, one instance a group with that group's switches alone closed
vrcm rcm 0 0.8
vrx rx 0 0.8
vron1 ron1 0 {{vdd}}
{switch_instance('xron', 'a')}
{switch_instance('xronb', 'b')}
{switch_instance('xronc', 'c')}

* mirror and pair devices diode-connected at their currents, two currents 5 % apart
{chr(10).join(diodes)}

* the sparse solver: KLU breaks .noise
.options sparse reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
op
let i_slew_source = i(voso)
let i_slew_sink = -i(vosi)
let i_tail = i(vsso)
let r_on_s2 = (v(xron.b) - 0.8) / (-i(vrina))
let r_on_s2_b = (v(xronb.bb) - 0.8) / (-i(vrinb))
let r_on_s2_c = (v(xronc.bc) - 0.8) / (-i(vrinc))
let gm_pair = {i_b * DIODE_STEP:.6e} / (v(dn1hi) - v(dn1lo))
let gm_pmirror = {i_b * DIODE_STEP:.6e} / (v(dplo) - v(dphi))
let gm_nmirror = {i_n * DIODE_STEP:.6e} / (v(dn7hi) - v(dn7lo))
let out_0v4 = v(oa04)
let out_1v2 = v(oa12)
echo "param i_slew_source $&i_slew_source"
echo "param i_slew_sink $&i_slew_sink"
echo "param i_tail $&i_tail"
echo "param r_on_s2 $&r_on_s2"
echo "param r_on_s2_b $&r_on_s2_b"
echo "param r_on_s2_c $&r_on_s2_c"
echo "param gm_pair $&gm_pair"
echo "param gm_pmirror $&gm_pmirror"
echo "param gm_nmirror $&gm_nmirror"
echo "param out_0v4 $&out_0v4"
echo "param out_1v2 $&out_1v2"

ac dec 20 1 1g
let y04 = -i(vog04)
let y08 = -i(vog08)
let y12 = -i(vog12)
let gm04 = mag(y04)
let gm08 = mag(y08)
let gm12 = mag(y12)
let phase08 = cph(y08)
let a04 = mag(v(oa04) / v(ia04))
let a08 = mag(v(oa08) / v(ia08))
let a12 = mag(v(oa12) / v(ia12))
let ctot = -imag(i(vxx)) / (2 * pi * frequency)
let cf = imag(i(vxo)) / (2 * pi * frequency)
let cs = imag(i(vcx)) / (2 * pi * frequency)
let cnode = -imag(i(voo)) / (2 * pi * frequency)
let cnodeoff = -imag(i(von)) / (2 * pi * frequency)
let cnodefixed = -imag(i(vow)) / (2 * pi * frequency)
meas ac gm_0v4 find gm04 at=1e3
meas ac gm_0v8 find gm08 at=1e3
meas ac gm_1v2 find gm12 at=1e3
meas ac phase_1k find phase08 at=1e3
meas ac a_0v4 find a04 at=1
meas ac a_0v8 find a08 at=1
meas ac a_1v2 find a12 at=1
meas ac c_total find ctot at={CAP_FREQUENCY:g}
meas ac c_f find cf at={CAP_FREQUENCY:g}
meas ac c_s find cs at={CAP_FREQUENCY:g}
meas ac c_node find cnode at={CAP_FREQUENCY:g}
meas ac c_node_off find cnodeoff at={CAP_FREQUENCY:g}
meas ac c_node_fixed find cnodefixed at={CAP_FREQUENCY:g}
echo "param gm_0v4 $&gm_0v4"
echo "param gm_0v8 $&gm_0v8"
echo "param gm_1v2 $&gm_1v2"
echo "param phase_1k $&phase_1k"
echo "param a_0v4 $&a_0v4"
echo "param a_0v8 $&a_0v8"
echo "param a_1v2 $&a_1v2"
echo "param c_total $&c_total"
echo "param c_f $&c_f"
echo "param c_s $&c_s"
echo "param c_node $&c_node"
echo "param c_node_off $&c_node_off"
echo "param c_node_fixed $&c_node_fixed"
set wr_singlescale
set wr_vecnames
wrdata model_gm.dat phase08

noise v(oa08) vac08 dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot noise1
wrdata model_noise.dat inoise_spectrum
quit 0
.endc
.end
"""


def clock_deck(header, netlist, vdd, gain):
    """The clock generator's delay from CLK falling at the pin to P2, with its real loads at the gain."""
    gsb, gsc = selects(gain)
    return f"""model clock: CLK falling at the pin to P2 rising
{includes(header, netlist)}
vsup sup 0 {{vdd}}
rsup sup vdd 1
vdda vdda 0 {{vdd}}
ven en 0 pwl(0 0 0.2u 0 0.202u {{vdd}})
vclk clk_src 0 pulse({{vdd}} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vin vin 0 0.8
vcm vcm 0 0.8
* gain {gain}: the selects SELB and SELC as the sequencer gives them, latched in the sample phase
vselb selb 0 {gsb * vdd:g}
vselc selc 0 {gsc * vdd:g}
xclk vdd 0 clk en p1 p1b p1e p1eb p2 p2b hold holdb selb selc pb1 pb1b pb2 pc1 pc1b pc2 gb gbn gc gcn
+ hoksa_clkgen
xsc vdda 0 vin vcm x out p1 p1b p1e p1eb p2 p2b pb1 pb1b pb2 pc1 pc1b pc2 gb gbn gc gcn hoksa_sc
vout out 0 0.8
vx x 0 0.8
xadc vdda 0 out hold holdb 0 vdda vcm adc adc_load
* 150 um phase wires, as in the top
cw_p1 p1 0 15f
cw_p1b p1b 0 15f
cw_p1e p1e 0 15f
cw_p1eb p1eb 0 15f
cw_p2 p2 0 15f
cw_p2b p2b 0 15f
cw_pb1 pb1 0 15f
cw_pb1b pb1b 0 15f
cw_pb2 pb2 0 15f
cw_pc1 pc1 0 15f
cw_pc1b pc1b 0 15f
cw_pc2 pc2 0 15f
cw_gb gb 0 15f
cw_gbn gbn 0 15f
cw_gc gc 0 15f
cw_gcn gcn 0 15f

.options klu method=gear
.control
set num_threads=1
save v(clk) v(p2)
* steps of at most 0.1 ns on 2 ns clock edges: the delay within 25 ps of 0.02 ns steps, at a third of the time
tran 0.02n 1.7u 0 0.1n
let h = {vdd / 2:g}
* the second hold phase, well after enable
meas tran tclkf when v(clk)=h fall=2
meas tran tp2r when v(p2)=h rise=2
let t_clk_p2 = tp2r - tclkf
echo "param tclkf $&tclkf"
echo "param t_clk_p2 $&t_clk_p2"
quit 0
.endc
.end
"""


def settle_deck(header, netlist, gain):
    """benches/settle.sp as it stands at the gain, its own copies of the netlist's cells left out."""
    own = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text(errors="replace"))}
    if not own:
        raise BenchError(f"{netlist}: no subcircuit")
    text = SETTLE_DECK.read_text()
    default = re.findall(r"(?m)^\.param gain=1$", text)
    if len(default) != 1:
        raise BenchError(f"{SETTLE_DECK}: {len(default)} lines '.param gain=1', not one to set the gain on")
    text = re.sub(r"(?m)^\.param gain=1$", f".param gain={gain}", text)
    lines = text.replace("$ROOT", str(ROOT)).replace("${ROOT}", str(ROOT)).split("\n")
    kept = []
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match and Path(match[1]).stem.lower() in own and Path(match[1]).parent.name == "cells":
            continue
        kept.append(line)
    # Name the alterparam targets last, as signoff does, so ngspice keeps knowing them
    spare = ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100))
    body = "\n".join(kept).replace("\n.end\n", "\n").rstrip()
    if body.endswith(".end"):
        body = body[:-4]
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n{spare}\n.end\n"


def input_noise(folder):
    """White part of the OTA's input noise density (V^2/Hz), from the noise run's file."""
    path = folder / "model_noise.dat"
    if not path.is_file():
        raise BenchError(f"{path}: no noise data")
    lines = path.read_text().split("\n")
    if not lines[0].split()[:1] == ["frequency"]:
        raise BenchError(f"{path}: header {lines[0]!r}, not frequency and the input noise")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            rows.append((float(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: unreadable row {line!r}") from None
    if len(rows) < 4:
        raise BenchError(f"{path}: {len(rows)} noise points")
    frequency = [row[0] for row in rows]
    density = [row[1] ** 2 for row in rows]
    white, _, residual = tables.gamma_fit(frequency, density)
    if white <= 0 or residual > NOISE_FIT_RESIDUAL:
        raise BenchError(f"{path}: white-plus-1/f fit gives {white:.3g} V^2/Hz with residual {residual:.3g}")
    return white


def mirror_pole(folder, gm, c_s, c_f, c_x, c_o, c_adc):
    """The one pole that gives Gm's phase lag at the hold loop's crossover, 1 / (2 pi tau).

    Gm's lag is not one pole's (the mirrors' doublet): the -45 degree point sits lower than
    the pole that the lag near the crossover implies, and the crossover is what settling sees.
    """
    path = folder / "model_gm.dat"
    if not path.is_file():
        raise BenchError(f"{path}: no Gm phase data")
    try:
        rows = [[float(word) for word in line.split()] for line in path.read_text().split("\n")[1:] if line.strip()]
    except ValueError as error:
        raise BenchError(f"{path}: unreadable row ({error})") from None
    if len(rows) < 10 or any(len(row) != 2 for row in rows):
        raise BenchError(f"{path}: {len(rows)} rows, not a frequency sweep of one phase")
    beta = model.feedback_factor(c_s, c_f, c_x)
    crossover = 1 / (2 * math.pi * model.time_constant(model.hold_load(c_o, c_adc, c_f, beta), beta, gm))
    frequencies = [row[0] for row in rows]
    if not frequencies[0] < crossover < frequencies[-1]:
        raise BenchError(f"crossover {crossover:.4g} Hz outside the sweep")
    k = next(k for k, frequency in enumerate(frequencies) if frequency >= crossover)
    (f0, p0), (f1, p1) = rows[k - 1], rows[k]
    phase = p0 + (p1 - p0) * math.log(crossover / f0) / math.log(f1 / f0)
    if not -math.pi / 2 < phase < 0:
        raise BenchError(f"Gm's phase at the crossover {crossover:.4g} Hz is {phase:.4g} rad")
    progress(f"hold crossover {crossover * 1e-6:.3f} MHz, Gm lags {-math.degrees(phase):.2f} degrees there")
    return crossover / math.tan(-phase)


def settle_transistors(folder, vdd):
    """rise_ns and fall_ns of the settle deck's post script."""
    done = subprocess.run([sys.executable, str(SETTLE_POST), "--ready", "--dir", str(folder), "--vdd", f"{vdd:g}"],
                          capture_output=True, text=True)
    (folder / "post_settle.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"post_settle: {done.stderr.strip().splitlines()[-1] if done.stderr.strip() else 'failed'}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    try:
        return float(figures["rise_ns"]) * 1e-9, float(figures["fall_ns"]) * 1e-9
    except (KeyError, ValueError):
        raise BenchError(f"post_settle printed no rise_ns and fall_ns: {done.stdout!r}") from None


def measure(folder, header, netlist, corner, vdd, temp, gain):
    """The model's parameters at this corner and gain, SI."""
    cell = tables.ota_cell(str(OTA_CELL), str(BIAS_CELL), str(SC_CELL))
    i_b, a1 = cell["Ib"], cell["a1"]
    output = run_ngspice(folder, "model_blocks", blocks_deck(header, netlist, vdd, (i_b, a1 * i_b), gain))
    names = ["i_slew_source", "i_slew_sink", "i_tail", "r_on_s2", "r_on_s2_b", "r_on_s2_c",
             "gm_pair", "gm_pmirror", "gm_nmirror",
             "out_0v4", "out_1v2", "gm_0v4", "gm_0v8", "gm_1v2", "phase_1k", "a_0v4", "a_0v8", "a_1v2",
             "c_total", "c_f", "c_s", "c_node", "c_node_off", "c_node_fixed"]
    found = read_parameters(output, names, "model_blocks")

    # Refuse readings off their operating point or with the wrong sign
    for level, name in ((0.4, "out_0v4"), (1.2, "out_1v2")):
        if abs(found[name] - level) > 0.02:
            raise BenchError(f"gain slice at {level} V sits at {found[name]:.4f} V")
    if abs(found["phase_1k"]) > 0.1:
        raise BenchError(f"Gm at 1 kHz has phase {found['phase_1k']:.3f} rad, not 0: a sign or a pole is wrong")
    clock = read_parameters(run_ngspice(folder, "model_clock", clock_deck(header, netlist, vdd, gain)), ["t_clk_p2"],
                            "model_clock")

    white = input_noise(folder)
    c_x = found["c_total"] - found["c_s"] - found["c_f"]
    c_o = found["c_node_off"] - found["c_f"]
    c_adc = found["c_node"] - found["c_node_off"]
    # the load that the gain switches in: none at gain 4, whose network the last instance is
    c_sw = found["c_node_off"] - found["c_node_fixed"]
    if gain == 4:
        if abs(c_sw) > 1e-16:
            raise BenchError(f"gain 4 reads {c_sw:.4g} F of switched load against its own network, not 0")
        c_sw = 0.0
    elif c_sw < 1e-13:
        raise BenchError(f"gain {gain} reads {c_sw:.4g} F of switched load at OUT: its load switches are open")
    f_mirror = mirror_pole(folder, found["gm_0v8"], found["c_s"], found["c_f"], c_x, c_o, c_adc)
    kt = model.K_B * (temp + 273.15)
    device = {key: tables.read_instance(str(OTA_CELL), key) for key in ("xm1", "xm3", "xm7")}
    parameters = {
        "vdd": vdd, "temp_c": temp, "gain": gain,
        "gm_0v4": found["gm_0v4"], "gm_0v8": found["gm_0v8"], "gm_1v2": found["gm_1v2"],
        "a_0v4": found["a_0v4"], "a_0v8": found["a_0v8"], "a_1v2": found["a_1v2"],
        "i_slew_source": found["i_slew_source"], "i_slew_sink": found["i_slew_sink"], "i_tail": found["i_tail"],
        "f_mirror": f_mirror,
        "c_s": found["c_s"], "c_f": found["c_f"], "c_x": c_x, "c_o": c_o, "c_adc": c_adc, "c_sw": c_sw,
        "t_clk_p2": clock["t_clk_p2"],
        "r_on_s2": found["r_on_s2"], "r_on_s2_b": found["r_on_s2_b"], "r_on_s2_c": found["r_on_s2_c"],
        "gamma_ota": white * found["gm_0v8"] / (4 * kt),
        "gm_pair": found["gm_pair"], "gm_pmirror": found["gm_pmirror"], "gm_nmirror": found["gm_nmirror"],
        "wl_pair": device["xm1"]["w"] * device["xm1"]["l"] * 1e-12,
        "wl_pmirror": device["xm3"]["w"] * device["xm3"]["l"] * 1e-12,
        "wl_nmirror": device["xm7"]["w"] * device["xm7"]["l"] * 1e-12,
        "a1": a1,
    }
    return model.corner_record(corner, parameters)


def main():
    folder, header, netlist, corner, vdd, temp = setting()
    gain = gain_setting()
    progress(f"gain {gain}: groups {', '.join(model.GROUPS[gain])} in use")
    record = measure(folder, header, netlist, corner, vdd, temp, gain)
    path = folder / "model.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    progress(f"wrote {path}")
    parameters = model.read_corner(path, corner, vdd, temp, gain)

    # Model: both edges, and the held outputs at the gain bench's inputs, judged as that bench does
    edges = {"rise": model.rise(parameters), "fall": model.fall(parameters)}
    beta = edges["rise"]["beta"]
    inputs = [model.VCM + (level - model.VCM) / gain for level in GAIN_OUTPUTS]
    held = model.held_transfer(parameters, inputs)
    endpoint, segments = gains(inputs, held, gain)
    noise = model.noise_terms(parameters)

    # Transistors: the settle deck at the gain as a file, and its post script
    run_ngspice(folder, "model_settle", settle_deck(header, netlist, gain))
    transistor = dict(zip(("rise", "fall"), settle_transistors(folder, vdd)))

    errors = {edge: (edges[edge]["t_total"] - transistor[edge]) / transistor[edge] for edge in edges}
    worse = max(errors, key=lambda edge: abs(errors[edge]))
    figures = {
        "settle_error_pct": abs(errors[worse]) * 100,
        "settle_error_rise_pct": errors["rise"] * 100, "settle_error_fall_pct": errors["fall"] * 100,
        "model_rise_ns": edges["rise"]["t_total"] * 1e9, "model_fall_ns": edges["fall"]["t_total"] * 1e9,
        "transistor_rise_ns": transistor["rise"] * 1e9, "transistor_fall_ns": transistor["fall"] * 1e9,
        "gain_error_pct": gain_error_pct(inputs, held, gain),
        "endpoint_gain": endpoint,
        "offset_sigma_mv": model.offset_sigma(parameters) * 1e3,
        "noise_uv": model.noise_total(parameters) * 1e6,
        "noise_input_uv": model.noise_total(parameters) * 1e6 / gain,
        "gm_uav": min(parameters["gm_0v4"], parameters["gm_1v2"]) * 1e6,
        "i_slew_ua": min(parameters["i_slew_source"], parameters["i_slew_sink"]) * 1e6,
        "a_db": 20 * math.log10(min(parameters[name] for name in ("a_0v4", "a_0v8", "a_1v2"))),
        "cx_ff": parameters["c_x"] * 1e15,
        "cs_ff": parameters["c_s"] * 1e15,
        "cf_ff": parameters["c_f"] * 1e15,
        "co_pf": parameters["c_o"] * 1e12,
        "csw_pf": parameters["c_sw"] * 1e12,
        "cout_pf": edges["rise"]["c_out"] * 1e12,
        "beta": beta,
        "b": max(edges[edge]["b"] for edge in edges),
        "tau_ns": max(edges[edge]["tau"] for edge in edges) * 1e9,
        "slew_ns": max(edges[edge]["slew"] for edge in edges) * 1e9,
        "clk_p2_ns": parameters["t_clk_p2"] * 1e9,
        "r_b_ohm": edges["rise"]["tau_b"] / parameters["c_s"],
        "tau_b_ns": edges["rise"]["tau_b"] * 1e9,
        "r_on_s2_a_ohm": parameters["r_on_s2"], "r_on_s2_b_ohm": parameters["r_on_s2_b"],
        "r_on_s2_c_ohm": parameters["r_on_s2_c"],
        "f_mirror_mhz": parameters["f_mirror"] * 1e-6,
        "gamma_ota": parameters["gamma_ota"],
    }
    figures |= {f"segment_{k}_gain": float(value) for k, value in enumerate(segments, 1)}
    figures |= {f"noise_{name}_uv": math.sqrt(value) * 1e6 for name, value in noise.items()}
    for edge, result in edges.items():
        figures |= {f"dv_eff_{edge}_v": result["dv_eff"], f"b_{edge}": result["b"], f"tau_{edge}_ns": result["tau"] * 1e9,
                    f"slew_{edge}_ns": result["slew"] * 1e9, f"sinh_{edge}_ns": result["t_sinh"] * 1e9,
                    f"sinh_slew_part_{edge}_ns": result["t_slew_part"] * 1e9,
                    f"sinh_linear_part_{edge}_ns": result["t_linear_part"] * 1e9,
                    f"slew_linear_{edge}_ns": result["t_slew_linear"] * 1e9,
                    f"second_order_{edge}_ns": result["t_second"] * 1e9}
    record["results"] = figures
    path.write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, tables.TableError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
