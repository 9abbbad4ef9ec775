# HOKSA design notes: failures met, with cause and fix

Each note names the run that showed it. "Schematic" means the hand-written netlists under
cells/ with estimated wire loads; "extracted" means a drawn block as Magic extracts it
(signoff/hoksa_bias.toml). The bias is the only block drawn so far.

## OTA (cells/hoksa_ota.spice)

**Open-loop gain at the swing ends under the 73 dB budget (row ota_gain_ends, finding B2).**
The gain budget gives 1/(beta A) <= 0.05 %, so A >= 73 dB at OUT = 0.4 and 1.2 V at ss_hot,
ss_cold and ff_hot. At 125 C the 0.4 V below OUT = 0.4 V holds the NMOS mirror and its cascode
at a few tens of mV over V_dsat each, where gm ro is small.
- Attempt 1: output cascodes L 0.5 -> 1 um: 63 -> 65 dB (ss_hot, 0.4 V) and 50 -> 68 dB (ff_hot)
  (OTA op sweep with a 2 pF unity loop, build/me, first sizing).
- Attempt 2: PMOS and NMOS self-cascode lower devices at W/L ratios 6 and 2 for more V_DS under the
  cascodes: the mirrors fell into triode and gain dropped; taken back (see the next note).
- Attempt 3 (kept): NCAS raised, bias xmn_b 1.5/4 -> 1.1/4, so OUT = 0.4 V is split 84/70 mV over
  V_dsat between mirror and cascode instead of 38/116: ss_hot 65.0 -> 67.5 dB at 0.4 V, 69.1 ->
  71.4 dB at 1.2 V, 72.9 -> 78.0 dB mid-scale; the gain_error row 0.081 -> 0.051 % at ss_hot
  (ota and gain benches, schematic).
- Attempt 4: output cascodes 48/1 -> 96/2 (PMOS) and 24/1 -> 48/2 (NMOS): 69.8 and 73.1 dB at
  ss_hot, gain_error 0.038 %, but noise at ff_hot rose from 289 to 300.3 uV (the cascodes' source
  nodes carry four times the capacitance, so their noise reaches OUT at high frequency); taken back.
The row stays unmet at 67.5 dB (ss_hot) and 68.2 dB (ff_hot); tt 74.8 and ss_cold 76.0 dB meet
it. The specification's row itself, gain_error, reads at most 0.051 % against 0.15 %. Closing the
budget line needs gain boosting or a lower current density in the NMOS output mirror, which the
noise row (11 uV of margin at ff_hot) does not leave room for in this cut.

- Attempt 5 (mirror gain B = 2): the NMOS mirror at a lower density, xm7 and xm8 36/3 -> 54/3,
  for more V_DS margin at OUT = 0.4 V: 67.5 -> 69.5 dB at ss_hot and 68.2 -> 70.2 dB at ff_hot,
  still under 73 dB, while the noise at ff_hot rose from 277.5 to 280.4 uV, past the 280 uV
  schematic target (ota, noise and stability benches, schematic); taken back.
The B = 2 cut reads the same gain as the B = 1 cut at every corner (67.5 dB at ss_hot, 68.2 dB
at ff_hot, 74.8 dB at tt, 76.0 dB at ss_cold at the worse end), since every device keeps its
current density.

**PCAS too low at ss_hot (output PMOS cascode squeezed).** Cause: with the PMOS self-cascode's
lower device at W/L 4/1, PCAS sat so low that xm6c had 37 mV of V_DS margin at OUT = 1.2 V,
ss_hot (OTA op sweep, build/me, schematic, first sizing). Fix: lower device 4/4 (PWB 1 -> 4)
and the NMOS one 1.5/4 (NWB 1 -> 1.5); the PMOS mirror V_SD was then 0.16 V (-40 C) to 0.22 V
(125 C) in that sizing. A further step (PWB 6, NWB 2) put the mirrors in triode and cost gain,
so it was taken back. The NMOS lower device has since moved to 1.1/4 (the gain note above).

**Mirror current gain of one (finding R1).** The first cut set A1 = A3 = 1, so the OTA's
mirrors carried no current gain, where the specification asks for output mirrors with a gain
above one. Fix: 1:B PMOS mirrors (xm5 and xm6 six 8/1 units against the diodes' three) and a
1:1 NMOS mirror at B I_b (xm7, xm8 36/3), every device at the first cut's current density, so
the headroom and the gain at the swing ends are unchanged. sizing/size_ota.py prints B = 1,
1.5, 2 and 3 side by side and chooses B = 2, the fastest settling that keeps the supply row
8 uA in hand (B = 3 needs 90 uA). Runs before and after, schematic (signoff sim, one bench a
corner): supply at tt 50.3 -> 70.2 uA; Gm doubles and I_slew 20 -> 40 uA; the ota bench's
mirror gain from pin currents reads 1.999 to 2.007.

**Noise with B = 2 needs C_L 5.5 pF, not 1.6 times the load (finding R2).** With C_L left at
2.5 pF the noise read 360 uV at ff_hot (noise bench, schematic): gamma_ota rises with B (pair and
PMOS diode terms with B^2, the mirror copies with B, the measured eta falls from 1.85 to 1.12),
and the NMOS mirror at 2 I_b adds more than the review's hand figure. C_L swept at ff_hot and
ss_hot (noise bench, schematic): 3.75 pF 313 and 257 uV, 4.5 pF 295 uV, 5.0 pF 286 and 238 uV,
5.5 pF 277 and 233 uV, 6.25 pF 267 and 225 uV. Fix: C_L 5.5 pF (four 26.07 um MIM units), the
first load under the 280 uV schematic target that leaves room for extraction.

**Settling stretch of 300 ns missed at ss_hot (stretch rows, settle bench, schematic).**
The noise row takes the capacitance that the stretch needs.
- Attempt 1: C_L 5.0 pF: 294.8 ns rise and 286.1 ns fall at ss_hot, met, but 285.8 uV at ff_hot,
  over the 280 uV target with only 14 uV left for extraction; not kept.
- Attempt 2: C_L 4.5 pF: 270.8 ns, 295.5 uV; not kept.
- Attempt 3 (kept): C_L 5.5 pF: 319.1 ns rise and 311.1 ns fall at ss_hot, 277.5 uV.
More Gm per capacitance needs current that the supply row does not leave (70.2 of 80 uA at tt,
8 uA kept in hand), and the pair already sits in weak inversion (gm/ID near 17 at ss_hot).

## OTA layout (layout/hoksa_ota.py)

**Magic's LU.2: n diffusion more than 15 um from a substrate tap.** The first drawing had the
p-tap ring alone around the 60 by 33 um NMOS region; KLayout's deck passed it, but Magic's full
rules marked 9 places on the upper NMOS mirror row's top edge, 15.2 um from the ring's lower side
and 17.8 um from its upper one (`signoff run signoff/hoksa_ota.toml --only drc,lvs`, the drawn
layout). Fix: a p-tap bar with li and met1 across the region between the NMOS mirror and the
pair, joined to the ring; drc is then clean in both decks, and lvs matched throughout.

**Settling with the OTA extracted: up to 6.3 ns slower than the schematic.** Extraction puts
471 fF of wiring in the OTA, 197 fF of it the n-well to substrate; the nodes that set the
settling carry 33 fF on each of d1 and d2 (equal within 0.1 fF: the routing is symmetric), 49 fF
on d5 and 28 fF on OUT, against the 4, 2, 4 and 6 fF estimates that the layout replaced, and the
end dummies add their junctions to d1, d2 and the mirrors' drains. Settling times in ns, rise /
fall; extracted from `signoff run signoff/hoksa_ota.toml -j 2` on commit fba5d27
(build/signoff/hoksa_ota/spec/values.csv), schematic from `signoff sim signoff/hoksa_ota.toml
settle --corner C --schematic` on the sources of that commit (the schematic without wire
capacitors):

| corner | extracted | schematic |
|---|---|---|
| tt | 248.4 / 238.4 | 245.8 / 236.6 |
| ss_cold | 270.7 / 255.9 | 264.4 / 251.3 |
| ss_hot | 336.9 / 329.6 | 332.0 / 324.7 |
| ff_hot | 251.8 / 244.8 | 252.0 / 245.1 |

At ff_hot the two agree within 0.5 ns. The worst, ss_hot rise, keeps 113 ns of the 450 ns limit,
so nothing was changed for it.

**The 1:2 PMOS mirrors were not 1:2 under the kit's stress model (finding D1).** The kit's
pfet_01v8 and nfet_01v8 carry the stress of a gate's distance to its diffusion's ends (sa, sb):
a pfet 8/1 at 0.29 um from both ends conducts 27.1 nA against 7.4 nA without the distances at
Vsg = 0.75 V, tt (a one-device ngspice op, combined library). Each PMOS mirror row was drawn
A BBB | A | BBB A of 8/1 units: an odd diode count cannot share every drain, so the centre diode
unit stood alone on its own diffusion, 0.29 um from both ends, while the other units sat 1.6 to
5.5 um from theirs. signoff's extraction writes no sa or sb, so every extracted run had the effect
off and the ota bench read 2.00. Fix: every mirror row drawn as B B | A A | B B of 12/1 units, each
pair of units on an island of its own with a dummy at each end, so that every unit of xm3 to xm6
sees the same distances (1.58 and 2.87 um) and both centroids sit on the row's centre; 12/1 keeps
the units in the 8/1 units' model bin (W of 7 um and more). The output cascodes are drawn on two
islands, each the diode cascode's island, so the cascodes that set the mirror devices' V_SD see
the same distances too. The pair gets a dummy at its break (ABBA BAAB, each island ending on a
drain). The NMOS mirror's rows already gave A and B the same set of distances and are unchanged.
The layout script now writes build/layout/hoksa_ota_fingers.spice, one instance a drawn finger
with its sa, sb and its share of the S/D regions, and benches/stress.sp reads the mirror gain on
it from pin currents as the ota bench does (rows ota_stress_mirror_gain and
ota_stress_mirror_gain_max). Signoff's extraction still carries no stress parameters: that bench
stands in for it. Mirror gain, lower / higher of source and sink, from `signoff sim
signoff/hoksa.toml stress --corner C` (per-finger netlist; before: the previous script with the
same finger writer, in a scratch copy) and `signoff sim signoff/hoksa.toml ota --corner C`
(extracted, no stress):

| corner | per-finger before | per-finger after | extracted after |
|---|---|---|---|
| tt | 1.708 / 1.729 | 1.999 / 2.003 | 1.999 / 2.003 |
| ss_cold | 1.662 / 1.690 | 1.998 / 1.998 | 1.998 / 1.998 |
| ss_hot | 1.772 / 1.787 | 1.998 / 2.002 | 1.998 / 2.001 |
| ff_hot | 1.762 / 1.781 | 2.000 / 2.007 | 2.000 / 2.007 |

With the stress on, the systematic offset reads -0.013, -0.009, -0.021 and -0.025 mV and the tail
18.7, 18.5, 20.1 and 19.6 uA (slewing, source side), tt to ff_hot. The planted fault
tests/faults/ota_mirror_unit_at_break.patch moves one xm4 unit alone to a break: DRC and LVS pass
and the extracted ota bench still reads 1.999 at tt, while the stress row reads 1.374 (tt) and
1.281 (ss_cold) by `signoff sim` on a patched copy, and 1.28 to 1.50 over the four corners in
signoff's own run of that fault (`--only faults` on a copy with that fault alone).

**A first redraw with 6/1 mirror units cost gain at the swing ends.** The first cut of the fix kept
the 3:6 ratio as 4:8 units of 6/1 on islands A A B B, B B B B and B B A A. Its mirror gain was as
good, but 6 um fingers fall in another model bin than 8 um ones (5 to 7 um): ota_gain_ends read
67.16 dB at ss_hot and 68.10 dB at ff_hot extracted against 67.21 and 68.14 dB before, and the
1.2 V end 70.89 against 71.41 dB on the schematic at ss_hot (ota bench). Fix: 12/1 units, two and
four a side, in the 8/1 bin; the row then reads 75.40, 77.21, 67.21 and 68.14 dB (tt, ss_cold,
ss_hot, ff_hot, extracted), as before.

**The redrawn mirrors cost 1 to 2 degrees of phase margin.** With the OTA extracted, `signoff sim
signoff/hoksa.toml stability --corner ff_hot` reads 78.22 deg in hold and 62.77 deg in sample
against 79.20 and 64.60 deg on the previous drawing (the same command on its sources), at the same
loop bandwidth (9.09 against 9.16 MHz in sample); tt reads 78.68 and 62.32 deg (79.69 and 64.20 in
the CI run of c6df16f). Two scratch runs at ff_hot put part of it on the dummies that the fix adds:
without the pair's break dummies (d1 and d2 each carry one more) 78.47 and 63.26 deg; with the
output cascode on one island (two dummies fewer on s5 and s6) 78.48 and 63.28 deg, but that
cascode then stands at other distances than the diode cascode and the mirror gain on the
per-finger netlist reads 1.983 to 1.993. Both were kept; the rest of the loss, with the mirror row,
was not run apart. The rows keep 18 deg of margin, and the settle bench at ss_hot reads 313.3 ns
rise and 306.1 ns fall against 318.2 and 311.4 ns before (both extracted).

**INN carried more coupling to d1 and d2 than INP (finding D3).** INN's gate contacts were on the
pair's upper side, and its met3 trunk ran up over the pair across the met2 tracks of d1 and d2,
whose trunks then crossed INN's gate bar; INP's bar and trunk stayed below the row. Coupling
capacitors of build/extracted/hoksa_ota.spice after `signoff extract signoff/hoksa_ota.toml
hoksa_ota`, summed for each pair of nets: INN to d1 + d2 3.205 fF (2.657 + 0.548) against INP
2.444 fF (0.232 + 2.212). Fix: the pair's islands are mirror images with INN and INP exchanged,
gate contacts included: in the left island INN's gates are contacted on the line just below the
row and INP's on a second line under it, in the right island the other way round; each input joins
its two lines under the pair and comes up from the lower edge on met3, the two crossing once there,
more than 1.4 um below the diffusion, and no input wire runs above the row. After: INN 2.542 fF
(2.287 + 0.254), INP 2.516 fF (0.248 + 2.268), equal within 0.03 fF. psrr_730k at ff_hot (`signoff
sim signoff/hoksa.toml psrr --corner ff_hot`, OTA and bias extracted) reads 29.36 dB against
29.03 dB before (the same command on the previous sources, as in the CI run of c6df16f), psrr_10k
64.79 dB (64.43). The stretch stays missed: what X
sees is mostly the pair device's own gate-drain capacitance to d1, about 18 fF (the 730 kHz notes
below), and 0.66 fF less of it is 0.32 dB by hand, as read.

## Benches

**Settle bench: precharge during the stretched hold.** The ADC precharge pulse was periodic, so
it closed its switch twice inside the 2.1 us stretched hold and fought OUT; the post script
refused the run (OUT strayed 514 mV from its line). Fix: the precharge is a PWL that pulses only
in the three sample phases.

**Clock-generator bench: {vdd} in the control section.** ngspice does not substitute
parameters in .control, so every measure failed ("vdd is not available"). Fix: thresholds from
the supply node's value, v(sup)[0].

**Held samples read on the ADC capacitor alone hide the amplifier (second review, case 2).**
The bench ADC switch is a top-plate TG whose channel charge depends on OUT: at tt its pedestal
runs from -6.1 mV at 0.4 V to +9.6 mV at 1.2 V, 2 % of gain (gain and transfer benches,
schematic), while OUT just before HOLD falls is within 0.23 mV of VIN. Fix: the rows are judged
on OUT 2 ns before HOLD falls, with the ADC still connected; the ADC's sample and the switch's
pedestal and gain are printed apart.

**Noise bench: hold operating point at 125 C.** The junction leakage of S3 and its dummies at
X, about 22 pA at ss_hot and ff_hot, times the bench-only 1 Gohm, puts OUT 21 to 22 mV above
VCM, past the 20 mV check. Fix: the target includes the leakage drop, measured on a separate
probe slice with X and OUT held at 0.8 V; the residual is under 0.13 mV. op_out_err_mv still
prints the plain difference.

**Noise bench: C_X read 76 fF instead of 134 fF.** The capacitance probe's VCM carried the AC
source, so INP moved with X and hid the pair's gate capacitance. Fix: the probe slice has its
own quiet VCM.

**Noise bench: .noise did not converge.** The noise input source had no AC value. Fix: VCM
carries ac 1.

**Devices probed by instance name (finding R3).** The stability, noise and ota benches read
V_DS and V_dsat of xm6c and xm8c through @m probes, which void the run once the OTA is extracted
and its devices renumbered. Fix: saturation is judged by the loop gain at 1 Hz by double
injection, where the 1 Gohm DC path closes the hold loop with beta near 1, so it is the OTA's DC
gain at its operating point (78.0 to 80.7 dB over the corners, stability and noise benches,
schematic), held to the gain budget's 73 dB; output-stack V_DS is printed from the labelled nets
s6 and s8.

**Noise bench: DC gain read 6 dB.** The first loop-gain probe in the noise bench ran with VCM's
AC unit on, which the noise runs need, so the injection was swamped. Fix: every other AC source
is silenced for the two probe runs and VCM's is restored after them; the plots are named from
$curplot, since the capacitance probe reads its own plots afterwards.

**OTA bench: mirror gain read 1.85 to 1.95.** The first measure took the tail as the balanced
OTA's supply current less the slewing OTA's output current, but the tail current moves between
those two operating points. Fix: both currents come from the same slewing operating point, the
tail from the VSS pin (source side, where the NMOS mirror is off) or the VDD pin less the output
(sink side): 1.999 to 2.007 at every corner (ota bench, schematic).

**Supply-rejection runs of 17 minutes with the core extracted.** The psrr bench at tt took
16.8 minutes once the OTA and the bias were extracted (`signoff sim signoff/hoksa.toml psrr
--corner tt`; the extraction draws every finger and dummy as a device, 232 in the amplifier's
blocks against about 100), which put five such runs on CI's critical path past its 30 minutes.
A 2 ns time step in place of 0.5 ns ran slower, not faster. Fix: 50 held samples with the tones
fitted by least squares, as the plan allows where CI's time asks for it, so each run simulates
61 us instead of 111 us; the known-answer bench uses the same fit, and its floor, the 10 kHz
content of the run without tones, now comes from the post script by that fit. The fit was shown
equal to the DFT on a known case in the measure's tests (40 samples with a drift, within
0.05 dB).

**Supply rejection at 730 kHz under its 30 dB stretch at ff_hot.** The stretch row reads
29.06 dB at ff_hot with the OTA and the bias extracted (CI run of commit d41b8e7, 50-sample fit),
where the B = 2 schematic read 30.8 dB (psrr bench, 100-sample DFT) and the first cut 30.9 dB;
tt, ss_cold and ss_hot keep 30.3 to 31.4 dB. The two methods agree at tt on the extracted core
(30.25 dB both), so the loss is not the fit's; between the two ff_hot runs the bias and the OTA
were drawn and the clock delays lengthened, and which of them costs the 1.7 dB has not been run
apart. The 10 kHz row keeps 14.6 dB of margin. No attempt has been made
on it yet; it stays in signoff/pending as a missed stretch.

**Noise and stability slices: the unused groups' gates at 1 V (make modes, commit fd9a22f).** At
gain 2 and ff_hot both benches failed their operating-point check: the hold slice read OUT 545 mV
under VCM, the leakage probe -555 pA (stability) and -821 pA (noise) into X, and the OTA out of
saturation (13.9 dB of loop gain). Cause: the slices drive the groups' phases and ties with
B-sources such as `v = {gsb} * v(P1B) + {1 - gsb} * v(vdd)`, and ngspice puts the parameter's
text into the expression, so that `{1 - gsb}` reads 1 - 1 * v(vdd): the ties' gates sat at 1 V (a
tie with 0.2 V of gate drive is open), an unused group's S1 and S2 PMOS gates at 1 V (on, with
VIN 0.1 to 0.2 V above the plate: 1.6 to 19 nA through S1's PMOS), and a used group's inverted
phases 0.98 V low. Gain 1 had it too: `signoff sim signoff/hoksa.toml noise stability --corner
tt,ss_cold,ss_hot,ff_hot --samples 0` on 2a35abc fails noise and both phase margins at ff_hot
(leakage probe -1679 pA, OUT 727 mV low). Fix: the parameter inside the brackets alone,
`(1 - {gsb}) * v(vdd)`; an operating point of each slice at gains 1, 2 and 4 then reads every
phase, select and tie gate at 0 or 1.98 V (ff_hot). Gain 1, the same command before and after:

| corner | noise uV, before | after | pm hold deg, before | after | pm sample deg, before | after | leakage into X, after | C_X, after |
|---|---|---|---|---|---|---|---|---|
| tt | 225.92 | 226.68 | 80.46 | 79.65 | 65.37 | 63.68 | 1.8 pA | 209.2 fF |
| ss_cold | 169.60 | 169.32 | 84.36 | 81.58 | 66.95 | 62.37 | 3.1 pA | 215.5 fF |
| ss_hot | 256.87 | 236.22 | 82.08 | 81.68 | 63.96 | 62.96 | 219.0 pA | 209.3 fF |
| ff_hot | not measured | 284.21 | not measured | 79.38 | not measured | 64.50 | 216.5 pA | 203.0 fF |

The leakage into X at 125 C, 217 to 219 pA at gain 1, 127 pA at gain 2 and 37 pA at gain 4, is
that of the unused groups' switch junctions, which the ties put on X; the droop bench at gain 2
reads it in the transient (144 uV/us at ff_hot, 126 pA on C_F at cap low). C_X at gain 1 reads
203 to 215 fF against the architecture's 0.2 pF budget (finding K4).

## Sizing scripts (sizing/)

**Stale sweep output used.** ngspice exits 0 after errors such as a missing vector, and the
previous run's file stayed. Fix: outputs are deleted before each run and any error line in the
log stops the script, naming the log and line.

**Wrong gm/ID lookup for pfet_01v8 at ss, -40 C.** Its weak-inversion gm/ID has a bump near
1 V of gate voltage, which broke the interpolation. Fix: the strong-inversion crossing is taken.

**R_on table not of the real switches.** It swept generic sizes and checked no limit. Fix: the
sizes are read from cells/hoksa_sc.spice, each switch is held to its budget at every lock
corner, and the script exits non-zero over budget.

**Bad table data accepted.** NaN in the gm/ID CSV and zero-current rows passed silently. Fix:
both stop the script with the file and line.

## Noise row (finding B1)

**Noise 336 uV at ss_hot and 422 uV at ff_hot against 300 uV (noise bench, schematic, first
cut: C_L 1 pF, A3 = 1.5, I_b 7 uA).** Cause: the kit's thermal-noise model (tnoimod = 1) puts
gamma at 1.9 to 2.4 for the pair devices and 2.3 to 2.7 for the NMOS mirror devices at ss,
125 C (single-device .noise runs), where the sizing script assumes 0.75; the OTA gave 312 and
393 uV where the hand budget said about 175 uV. Bias noise (52 and 83 uV) enters by NBIAS as
tail-current noise, which the two paths of the symmetrical OTA cancel only below the d5 mirror
pole.

- Attempt 1: C_L 1 -> 3 pF; A3 1.5 -> 1 with I_b 7 -> 10 uA to keep Gm (OTA 40 uA), every
  device scaled at its current density (pair 44/0.7 on the old gate area, so C_X stays at
  130 fF); 2 pF of MIM from NBIAS to VSS. Noise 234 uV (ss_hot) and 275 uV (ff_hot), met;
  settling 424 ns at ss_hot, 26 ns from the limit before any layout.
- Attempt 2 (kept): C_L 3 -> 2.5 pF, NMOS mirror 12/2 -> 18/3 at the same density (about a tenth
  less drain noise). Noise 243 uV (ss_hot) and 288 uV (ff_hot); settling 364 ns at ss_hot, so the
  300 ns stretch is missed; phase margins 81 to 83 deg in hold and 68 to 71 deg in sample; supply
  50.3 uA at tt.
- No attempt met the 300 ns stretch together with the noise row inside the 40 uA OTA budget:
  noise needs C_out near 3.3 pF, and the budget caps Gm. The floor that C_L does not move is
  S3's kT/C on X (77 to 92 uV) and the bench ADC switch (80 to 90 uV).

**Sizing stopped on the new OTA.** "pair L = 0.7 um is not a table length": the gm/ID sweep
lacked the cells' 0.7 and 3 um. Fix: both lengths swept, so those devices are looked up.

**Gamma sweep wrote no spectrum.** After .noise, ngspice's current plot is the integrated one,
so wrdata of the spectrum found no vector. Fix: setplot previous before wrdata; the log check
caught it.

**Pair gamma first read as 1.9 to 2.4.** The single-device .noise was read at 1 MHz, where the
pair's 1/f noise (corner 0.66 MHz at ss, 125 C) still adds about half. Fix: white plus 1/f
fitted over 10 to 40 MHz: the white gamma is 1.56 (pair), 2.32 (NMOS mirror), 0.91 (PMOS
mirror) at ss, 125 C (make tables, build/sizing/gamma.csv).

**Noise sizing found no design with the kit's gamma.** With the measured gamma_ota of 8.8
against the textbook 3.8, the C_L search (up to 2 pF, A3 from 1.25) found nothing. Fix: A3 = 1
searched, C_L to 4 pF; a missed 270 uV target is reported with the current it needs (A3 = 1,
C_L 2.55 pF, 40.8 uA against the 40 uA OTA share); only a missed 300 uV limit stops the
script. The cell (A3 = 1, C_L 2.5 pF, 40 uA) sits at 354 ns against the 350 ns settling target
and 271 uV against the 270 uV noise target in the script; the noise bench reads 243 uV at
ss_hot and 288 uV at ff_hot, whose cap-low MIM the script does not model.

## Supply rejection and start-up benches

**Start-up read 19.5 us against a plain 1 % band.** With the clock running, the tail current
carries a 3.4 to 7.9 % peak-to-peak switching ripple. Fix: the final value is the last cycle's
waveform, compared point by point, with a band of 1 % of its mean; the cycle 4 us earlier must
agree within 0.1 % or the bench fails.

**A comparison in .control wrote a file.** `let x = a > b` redirected output to a file named
after the right-hand side. Fix: gt, lt, ge, le in every control expression.

**Known-answer deck missed a HOLD fall.** HOLD falls 1.4 ns after CLK rises at the pin, outside a
window that ended at the nominal cycle end. Fix: HOLD's fall is looked for over the whole cycle.

**A floor of nanovolts read as a missing unit prefix.** The no-tone run's 0.003 uV at 10 kHz
against a 6 uV bound. Fix: the figure is listed in the bench's as_printed.

## Crossings (benches/crossings.py, doc/crossings.md)

Each block's shortest bench once at the crossings of benches/crossings.toml (ss 1.98 V -40 C
high; ff 1.62 V 125 C low; ff 1.98 V -40 C low; ss 1.62 V 125 C with res and cap low; ff 1.98 V
125 C with res and cap high), outside CI, schematic.

**OTA bench: no figure for ota_sys_offset at the two -40 C crossings.** The systematic offset
reads 8.2 uV (x_ss_hv_cold) and 11.7 uV (x_ff_hv_cold) against a 0.5 mV bound; with a single
corner's value under a thirtieth of the bound, signoff's unit check took it for a figure that
lacks its prefix and left the row unmeasured (first crossings run, commit 8b18948). In CI the
row's worst value over four corners (26 uV at ff_hot) passes that check. Fix: the ota bench lists
sys_offset_abs_mv in as_printed, as the offset and stability benches do for their true
microvolts; the bound is unchanged, and the four CI corners read as before (9.8 to 26 uV).

**OTA bench: ota_gain_ends missed at the three 125 C crossings.** 68.0 dB (x_ff_lv_hot), 67.5 dB
(x_ss_rc_low) and 68.2 dB (x_ff_rc_high) at OUT = 0.4 V against 73 dB (first crossings run,
commit 8b18948). Cause: the one in the OTA note above; the NMOS output mirror and its cascode sit
70 to 84 mV over V_dsat at OUT = 0.4 V and 125 C. The passives do not enter a DC gain (x_ss_rc_low
equals ss_hot, x_ff_rc_high equals ff_hot); on fast devices the low supply costs 0.2 dB at 0.4 V
and brings the 1.2 V end to 71.4 dB, as at ss_hot, so no crossing reads below ss_hot's 67.5 dB. It stays open with the budget line
(hoksa:spec:ota_gain_ends, signoff/pending) while the OTA is resized: a regulated cascode on the
NMOS output cascode xm8c, or a lower current density in xm8 and xm8c, is the fix proposed there.

**Crossings on the final design (make crossings of commit b9a3e61, OTA and bias extracted).**
Every block works at every crossing and every row is met there but ota_gain_ends, which reads
68.0, 67.2 and 68.1 dB at the three 125 C crossings, as at ss_hot and ff_hot. The thinnest
margins: P1E lead 1.24 ns at ff, 1.98 V, -40 C (kept as the rows named fast_cold), the sample
phase margin 58.3 deg at ss with res and cap low, and the noise 279.8 uV at ff, 1.62 V, 125 C.

## Bias layout (layout/hoksa_bias.py, signoff/hoksa_bias.toml)

**DRC at the corners of the n-tap ring (first `signoff run signoff/hoksa_bias.toml --only
drc,lvs`, layout).** KLayout reported li.5 four times, Magic li.5 and licon.7 eight times each,
all at ring corners: the corner contacts had 0.06 um of li and tap on two adjacent sides, where
li.5 asks 0.08 um on a pair of opposite sides and licon.7 0.12 um of tap in one direction. Fix:
the ring's contacts start 0.12 um past each corner. Both decks then report no violation and LVS
matches (17 devices, 7 ports).

**Interdigitating xmp_b and xmq_b would change PCAS (single-device op runs, tt, signoff's
ngspice settings).** Two 2/4 pfet fingers carry 1.52 times the current of one 4/4 at the same
gate voltage in the kit's model, so splitting the self-cascodes' triode devices into fingers for
a common centroid would move PCAS and NCAS. Fix: each stays one 4/4 finger, side by side on a
shared VDD source between dummies; the upper devices keep their 5.7/1 fingers (nf=2 in the
schematic) and are drawn in islands A BB A.

**Mirror units moved the OTA's ss_hot margins (ota bench, schematic).** xmb1 and xmb2 drawn as
2.5/1 units (xmb1 nf=2, was one 5/1 finger): the open-loop gain at OUT = 0.4 V went from 67.52
to 66.81 dB at ss_hot and from 68.23 to 67.75 dB at ff_hot, and the NMOS output cascode's margin
at ss_hot from 69.9 to 62.2 mV. Cause: one 5/1 finger is 2 % stronger per width than 2.5/1
fingers (4.99 against 4.89 uA at 0.65 V, tt), so the OTA's tail (two 10/1 fingers) now copies
about 4.28 times the bench current instead of 4.19; with units xmb2 is exactly half of xmb1.
With the tail drawn from the same unit (w=20 nf=8, in a copy of the OTA outside the project) the
gain at the swing ends reads 75.76 (tt), 77.69 (ss_cold), 67.94 (ss_hot) and 68.68 dB (ff_hot),
above every earlier figure; that change belongs to the OTA cell. The row ota_gain_ends stays
pending.

**The OTA's tail drawn as four 5/1 fingers (ota, supply and settle benches, schematic, bias
drawn in 2.5/1 units).** The tail drawn from the bias diode's own unit, eight 2.5/1 fingers,
copies 18.0 uA at tt, 17.3 uA at ss_cold and 18.6 uA at ss_hot instead of 20: its V_DS of 0.16
to 0.25 V against the diode's 0.65 V costs 8 to 13 % at L = 1. That cut the supply to 65.7 uA
but slowed settling at ss_hot from 319 to 340 ns; nine units would bring back the current but
read 72.2 uA at tt, past the 72 uA kept under the supply row. Wider fingers are a little stronger
per width and offset part of the V_DS loss: two 10/1 fingers copy 20.0 (tt) to 21.0 uA (ss_hot)
at 71.5 uA of supply, and the four 5/1 fingers that the layout draws beside the pair copy 18.8
(tt), 18.4 (ss_cold), 20.1 (ss_hot) and 19.7 uA (ff_hot), with the supply at 67.8 uA and the
settling at ss_hot 317.6 ns; the tail stays so, and the bias's own mirror keeps its units.

**nf outside signoff's settings (single-device op runs, tt).** Run with plain ngspice, a pfet
w=4 l=4 nf=2 stops ("Vsat at current temperature = -4141.52 is not positive") and an nfet w=5
l=1 nf=2 reads 1 % below two separate 2.5/1 devices: the model bin follows the total width. With
signoff's .spiceinit (ngbehavior=hsa) nf and separate fingers agree to 1e-6. Decks run outside
signoff with nf > 1 need that setting. Fix: sizing/sweep.py writes it into its run folder's
.spiceinit, so the gamma table reads the OTA's multi-finger devices as the sign-off does.

**Start-up from the OTA's pin current drifted (first `signoff sim signoff/hoksa.toml startup
--corner tt` of the rewritten bench, schematic).** "the OTA's pin current still drifts":
ota_vss_drift_pct 0.67 % against 0.1 %. Cause: the pin current carries the output stage's
slewing every phase (peak to peak 99.6 % of its mean, against 3.4 to 7.9 % for the tail), and
those edges move by a fraction of a time step from cycle to cycle. Fix: both comparisons read a
trailing 10 ns average of the pin current, which delays the figure by 10 ns at most: drift 0.047 %
(schematic) and 0.013 % (bias extracted), bias_us 1.0905 us in both at tt.

**Start-up with the sequencer (`signoff sim signoff/hoksa.toml startup --corner tt`, OTA and bias
extracted).** With the sequencer the clock generator starts at RUN, three CLK rising edges after
EN, so between EN and RUN the OTA sits in the sample phase and its VSS pin current has none of the
output stage's slewing (112 to 134 % peak to peak once the clock runs, CI run of b848e1f). Timed
against the running clock's waveform, every point before RUN would lie out of the 1 % band. The
bench now takes the settled level from the 100 ns before RUN, fails unless the 100 ns 0.5 us
earlier agree within 0.1 %, and times the last exit from the 1 % band between EN and RUN: 1.053 us
at tt (1.11 us with the old definition in the CI run of b848e1f), RUN 3.0 us after EN.

**Start-up read 2.25 us at ss_cold and ff_hot (`.ci/run` on a clean clone of 07fdae8, the flow's
sequencer in place of the first stand-in).** The last exit from the band fell on a CLK edge
(17.0 or 17.5 us, EN at 15.25 us): every CLK edge puts a spike of about 11 % and 0.2 ns on the
OTA's VSS pin while the clock generator is held (a diagnostic run at tt), which the first
stand-in, without a clock tree, did not. Fix: the comparison reads a trailing 10 ns average of the
pin current again, as the bench did before the sequencer: 1.0585 (tt), 1.2455 (ss_cold) and
0.9485 us (ff_hot), with the OTA and bias extracted.

**The 730 kHz supply stretch (psrr_730k, 29.06 dB at ff_hot extracted): attempt 1, the cause.**
A diagnostic AC run of the stability bench's slices with each block on its own supply (ff_hot,
not committed) reads OUT in hold at -35.0 dB of the OTA's supply (extracted; -37.0 dB on the
schematic), flat from 10 kHz to 730 kHz, against -52.8 dB from the switch gate levels and
-61.8 dB from the rest. Flat means a capacitive divider: X is a virtual ground in hold, so a
capacitance C_p from X to a node that follows VDD moves OUT by C_p/C_F of the tone, about 18 fF.
It is the X-side pair device's gate-drain capacitance to its PMOS diode's drain d1, which sits a
fixed V_SG below VDD. In sample X is driven, so what the held sample keeps is C_p/C_F times the
tone's change between the sampling instant and the ADC's sample, half a period later: a factor
2 sin(pi f 0.5 us), -30 dB at 10 kHz (-35 - 30 = -65 dB, read 64.6 dB) and +5.2 dB at 730 kHz
(-35 + 5.2 = -29.8 dB, read 29.06 dB). The fix is to shield d1 from the pair's gate or to make
C_p smaller; C_S = C_F = 1 pF is the specification's.

**The 730 kHz supply stretch: attempt 2, a narrower pair (schematic, ff_hot, a copy of the OTA
outside the project).** The pair at 22/0.7 (nf=2) in place of 44/0.7 halves C_p: the same AC run
reads -42.8 dB in place of -37.0 dB, so about 35 dB is expected in transient. It costs the noise
row its margin: 286.1 uV at ff_hot on the schematic (277.3 uV at 44/0.7; extraction has added
about 6 uV), and the pair's share of the offset rises by 1.41. Not taken: the binding noise row's
margin is worth more than a stretch row.

**The 730 kHz supply stretch: attempt 3, cascodes on the pair (schematic, a copy of the OTA
outside the project).** Low-threshold NMOS cascodes between the pair and the PMOS diodes shield d1
from X. To spare a bias line their gates sat on INP (VCM). At 20/0.5 the AC run reads the OTA's
term at -57.8 dB at 730 kHz (from -37.0 dB), so the switch gates' -52.8 dB would lead; the noise
read 283.5 uV at ff_hot. But VCM less the cascode's V_GS leaves the pair under 0.15 V of V_DS: at
ff_hot C_X read 169 fF against its 150 fF budget (the pair's gate-drain capacitance of a device
near triode), and at ss_cold the slewing OTA sank only 1.08 times its tail (ota bench). At 80/0.5
C_X read 138 fF and the sink gain 1.61 at ff_hot: still short. The cascodes need their own gate
voltage, about 1 V (d1 is about 0.9 V at ss_cold, the pair's drain wants about 0.45 V): a new bias
output, a ninth OTA port and both drawn blocks redrawn. That is a revision of the drawn core, left
open: the row stays a missed stretch, with its cause and fix written here.

**The IBIAS pin sat near VDD at ss_cold (finding D2; single-device op runs, ss, 1.62 V, -40 C, an
ideal 5 uA into two 2.5/1 diode units, signoff's ngspice settings).** The input switch xms, a
regular-threshold nfet 2/0.15 with its gate at VDD, has its source on NBIAS (0.71 V) and so little
overdrive: the pin read 0.94 V with the kit's combined library (the one signoff loads), 1.38 V
with the drawn island's distances to the diffusion's ends (sa = sb = 0.31 um), and 1.45 and 2.16 V
with the older libs.tech/ngspice library. A host's PMOS current source needs about 0.4 V under
VDD, and the bench's tanh source, which gave 96 % of its 5 uA 0.1 V under its supply, hid the
shortfall. Fix: xms is an nfet_01v8_lvt 2/0.15: 0.727 V (0.732 V with the distances) with the
combined library, 0.736 V (0.743 V) with the older one, 13 to 24 mV above NBIAS. The switch stays
rather than IBIAS joining NBIAS, which would make the cell's two ports one net. While disabled,
xmd1 still takes the host's current to VSS and xmd4 holds NBIAS low (startup bench: IBIAS at 4 mV,
disabled supply 5.1 uA at tt). The bias bench (`signoff sim signoff/hoksa.toml bias --corner C`,
bias extracted, the host's source below) reads the headroom under VDD, tt / ss_cold / ss_hot /
ff_hot:

| bias | extracted | finger netlist (drawn distances) |
|---|---|---|
| before: the schematic and islands of d7511ae, in a copy with the new bench | 1.138 / 0.682 / 0.978 / 1.384 V | 1.136 / 0.251 / 0.975 / 1.384 V |
| xms low threshold, redrawn | 1.139 / 0.893 / 0.982 / 1.385 V | 1.139 / 0.888 / 0.981 / 1.384 V |

**Bench IBIAS from a host's source (benches/adc_load.spice, ibias_source).** An ideal 5 uA into a
self-biased pfet_01v8 cascode stack (lower 8/4, upper 32/1, both gates on the upper drain), copied
1:1 by a stack of the same sizes to the pin, from the bench supply; the reference branch runs from
a copy of that supply's voltage, so the supply rows count the pin's 5 uA as before and not the
host's reference. The copy's current with the pin 0.4 V under VDD differs from its current into
the pin by 0.28, 0.20, 0.34 and 0.42 % (row bias_source_saturation, at most 1 %), and the OTA's
tail (four 5/1 units on NBIAS, drain at 0.2 V) from it reads 19.06, 19.54, 20.18 and 19.50 uA
against 19.07, 19.56, 20.19 and 19.49 uA from an ideal 5 uA: 0.04 to 0.12 % (row
bias_tail_source, at most 2 %). The whole circuit's rows with it: the last note of this section.

**Stress: matched units drawn at unequal distances from their diffusion's ends (finding D1 for
the bias; single-device op runs, tt, the combined library).** The kit's MOS models shift V_T and
mobility with a gate's distance to its diffusion's ends (instance parameters sa, sb), and are
calibrated at 3 um (saref = sbref in every bin used here): at 0.31 um from both ends an nfet 2.5/1
needs 17 mV more V_GS at its current, a pfet 5.7/1 60 mV less V_SG and a pfet 4/4 15 mV less; at
1.64 um 3.2, 11.5 and 4.8 mV. The drawing of d7511ae had xmb1's units at 1.64/4.30 and 2.97/2.97 um,
xmb2's at 4.30/1.64, xmp_a's at 1.64/1.64 and xmq_a's at 1.64/2.97 um, the NMOS self-cascode alone
at 0.31 um. signoff's extraction writes no sa or sb, so every extracted run has the effect off;
the bias bench's finger netlist (build/layout/hoksa_bias_fingers.spice, written by
layout/hoksa_bias.py, one instance a drawn finger with its distances, dummies too) stands in for
it. On the bias bench, against the extracted bias, that drawing read (tt / ss_cold / ss_hot /
ff_hot) tail
+0.74 / +0.08 / +0.61 / +0.62 %, NCAS +5.5 / +3.9 / +5.1 / +0.4 mV, PCAS -1.1 / +0.2 / -0.8 /
+3.8 mV. Fix: every matched finger (xmb1, xmb2, xmn_a, xmn_b, xmp_a, xmp_b, xmq_a, xmq_b) sits in
its own island between two 1 um dummies a side, so both its gate edges are 2.97 um from the ends,
next to the model's reference: each unit then behaves as the schematic's and as its partners. The
mirror is drawn A B A (xmb1, xmb2, xmb1), the upper self-cascode units P Q, the two 4/4 devices,
Q P. The finger netlist now reads the tail within 0.005 % and NBIAS, PCAS and NCAS within 0.1 mV
of the extracted bias at every corner (rows bias_tail_drawn, at most 2 %, and
bias_cascodes_drawn, at most 1 mV). Planted faults with one unit at a diffusion's end: an xmb1
unit moves the tail by 5.8 to 8.1 % (tests/faults/bias_unit_at_break.patch), an xmq_a unit moves
NCAS by 2.9 to 3.2 mV (tests/faults/bias_cascode_unit_at_break.patch). The bench's tail copy has
its four units at the same 2.97 um; the OTA's tail as drawn in this commit (one island dTtTtd,
0.29 um ends, 1.29 um pitch) reads 0.04 to 0.07 % from the same comparison, its outer and inner
units averaging out. Dummies are tied to the net of the diffusion they share, so none leaks. The
bias grows from 2443 to 3265 um2 (`signoff run signoff/hoksa_bias.toml`, SIGNOFF PASS).

**Off switches leaked into PCAS and NCAS at 125 C (bias bench, ff_hot).** With the finger netlist
PCAS read +5.2 mV and NCAS -5.5 mV from the extracted bias; with the switches' distances removed
from it, +0.02 and +0.06 mV. The minimum-length disable switches xmd3 (PCAS to VDD) and xmd2 (NCAS
to VSS), off, leak into the two self-cascode nodes at 2.5 uA: the schematic already moved PCAS by
+3.3 mV and NCAS by -3.6 mV at ff_hot, and the drawn 0.31 um ends' stress raised the leakage. Fix:
xmd2 and xmd3 are 0.5 um long; both shifts are then under 0.1 mV, with and without distances.

**Start-up 50 to 70 ns slower with the redrawn bias (startup bench, OTA and bias extracted).**
tt / ss_cold / ss_hot / ff_hot: 1.119 / 1.3155 / 1.142 / 0.994 us against 1.058 / 1.246 / 1.082 /
0.9485 us in the CI run of c6df16f (`signoff sim signoff/hoksa.toml startup --corner C`); with
the OTA from its schematic (signoff/hoksa_bias.toml) 1.085 / 1.274 / 1.1075 / 0.963 against
1.025 / 1.203 / 1.048 / 0.917 us. Not the source: the schematic and islands of d7511ae with the
new source read 1.0605 us at tt; not the schematic: the old and new schematics read 0.963 and
0.961 us at tt (`--schematic`). The dummies: the extracted netlist of the first redraw (0.9965 us
at ff_hot), run by hand with its 44 dummies deleted, reads 0.9455 us. Their gates and junctions
load PCAS and NCAS, which start from the rails; the extracted wiring adds 7 fF on PCAS and 17 fF on
NCAS. The row keeps 0.68 us of its 2 us, so the dummies stay as they are.

**The whole circuit with the new source and the redrawn bias (OTA and bias extracted, `signoff sim
signoff/hoksa.toml BENCH --corner C` on the sources of this note's commit, against the CI run of
c6df16f).** Mirror gain 1.999 / 1.998 / 1.998 / 2.000 (ota_mirror_gain; 2.003 / 1.998 / 2.002 /
2.007 for the high side), systematic offset 13.0 / 8.6 / 20.9 / 24.3 uV (13.0 / 8.6 / 21.0 / 25.1
before), the gain at the swing ends 75.40 / 77.21 / 67.21 / 68.11 dB (75.40 / 77.21 / 67.21 /
68.14 dB before; still pending), all at tt / ss_cold / ss_hot / ff_hot; supply at tt 67.85 uA
(67.87); psrr at tt 65.68 dB at 10 kHz and 30.28 dB at 730 kHz (65.67 and 30.26 dB); function at
ss_cold 0.115 mV (0.115 mV); noise 235.4 uV at ss_hot and 282.9 uV at ff_hot (235.6 and 283.3 uV),
the host source's devices now counted in the bench's "other" term (11.9 uV at ff_hot). The bias's
drawn checks: `signoff run signoff/hoksa_bias.toml --only drc,lvs`, no violation in KLayout's deck
or Magic's, LVS matched.

## Sequencer (rtl/hoksa_seq.sv, tb/, flow/, cells/hoksa_seq.spice)

The sequencer's SPICE netlist is the flow's placed and routed cells as the kit's transistor
netlists (flow/seq_spice.py), with the wire capacitance of the flow's SPEF since finding Q4 and
with no wiring parasitics before it; "transistors" below means that netlist. It is a netlist of
kit cells with the flow's wire capacitance, never an extraction: the kit's cell netlists carry
no junction areas.

**Power-up unknowns in the RTL bench (tb/run.sh, RTL, first run).** The random bench read RUN
and READY as X from time zero until the first release, 23 failures. Cause: the bench's inputs
were declared with their initial values, so RST_N and EN never fell, and the asynchronous clear,
written on the falling edge of EN and RST_N as synthesis expects, never ran. A supply ramp gives
that edge. Fix: both benches start every input unknown for 1 ns, as the supply ramps, then drive
it; the reset test checks that no output stays unknown.

**Gate netlist read too early (tb/run.sh, gates from cells/hoksa_seq.spice).** Three failures
in the random bench on the gates alone: a check landed 1 to 5 ns after an input change, inside
the five unit delays from EN to READY through the input buffer, the NAND, the inverter, the
flop's clear and the output buffer. Fix: checks wait 10 ns after every change, and the periodic
check skips the 10 ns after one. Inputs still change 20 ns or more from a clock edge.

**Release with an undriven clock (tb/run.sh, reset test on the gates).** Released with CLK
floating, the gate netlist's flops went unknown (2 unknown outputs) while the RTL's held 0. The
gates are right: an undriven clock may clock the chain. Such a release is no operating case, so
the test keeps that unit in reset while its clock goes unknown, high and floating, and releases
only units whose clock is driven.

**A flop passed its data half a period early (seq bench, tt, transistors).** With a 2 ns largest
step, RUN rose at the second CLK edge (2.0 us) and READY at 2.5 us: warm[1] changed at CLK's
falling edge, which a rising-edge flop cannot do. The 2 ns step equals the clock's edge, so
ngspice crossed the flop's master-slave handover in one step. With a 0.05 ns step over the first
1.6 us the chain is right, and with 0.2 ns the whole run is (RUN at 3.0017 us, READY at
4.5020 us at tt). Fix: the bench's largest step is 0.2 ns; a run takes about a minute.

**ngspice wrote files named after measures (seq bench, tt).** `let run_edges = (tr1 > tbias)...`
redirected the output to a file named tbias and left the vector unset. Fix: the comparisons in
let and if lines use gt and lt.

**1.9 uA idle at ss_hot (seq bench, ss_hot, transistors).** The sequencer drew 1924 nA with EN
low and CLK stopped at ss, 1.62 V, 125 C, against 0.38 nA at tt and 54 nA at ss_cold. Operating
points of each cell alone at ss_hot put 641 nA in each of the three dlygate4sd3_1 cells that hold
repair had put in the shift chain, against 3 to 42 pA in every other cell. Cause: the kit's ss
model of the pfet_01v8_hvt at 0.42/0.5 um, which those gates use, conducts 0.66 uA with its gate
off at 125 C (0.011 nA for the nfet_01v8 of the same size); plain ngspice refuses that bin's
parameters (Dsub and Pclm negative), and signoff's runs skip the check. Fix: flow/config.mk
keeps every cell with such 0.5 um devices out of the flow (the delay gates, the 18 to 50 ps
clock delay buffers, the low-power clock inverters, the scan flops); hold repair now uses
buf_1 and buf_2 (28 cells, hold slack 0.120 ns at the fast corner).
**READY outlived RUN after a short clear pulse (finding Q1; seq_pulse bench, transistors).**
A low pulse on EN or RST_N shorter than the flops' reset pulse could clear the rising-edge chain
(RUN) and leave the falling-edge chain (READY) set: the kit's minimum reset pulse is 0.18 ns for
dfrtp_1 and 0.31 ns for dfrtn_1 at tt, 0.37 and 0.64 ns at ss, 100 C, 1.60 V, with sharp edges.
The clock generator then sat in sample while READY said valid. Cause: both chains were cleared
by the same short pulse, and READY was the hold chain's flop alone. Fix: the hold chain is
cleared while RUN is low, and READY is that chain's output gated with RUN and with EN and
RST_N, so it can only be high while RUN is. The pin table's minimum low pulse on EN and RST_N
is 4 ns: the kit's dfrtp_1 figure at ss, 100 C, 1.60 V is 0.37 ns at a sharp edge and 1.07 ns
at the 0.47 ns transition that the reset net has at that corner with BIAS_EN's 23 fF (OpenSTA
on the flow's database and SPEF), and the rest is margin for 125 C and 1.62 V. The seq_pulse
bench gives six sequencers one clock, after READY: EN and RST_N low for 4 ns and for 1 ns, and
EN or RST_N falling mid-hold. No time point has READY above VDD/2 with RUN below it at any corner;
after the 4 ns pulses RUN and READY stay under 0.0001 % of VDD until the next edge, and RUN returns
at the third edge (`signoff sim signoff/hoksa.toml seq seq_pulse --corner X`, each corner). The
netlist from before the fix, run in the same deck, gave one such time point at ss_hot; in its
mid-hold stops READY fell 0.52 ns after EN, 10 ps after RUN.

**A 0.5 ns pulse left a runt on READY (seq_pulse bench, ss_hot, transistors, first run).** With
the minimum first set at 2 ns, from the 0.64 ns of dfrtn_1 at a sharp edge, the quarter pulse of
0.5 ns gave one time point of READY high with RUN low at ss_hot: READY fell with the pulse, rose
again when EN returned, to 0.85 V, and fell 0.2 ns after RUN crossed VDD/2. Cause: the pulse was
longer than the flop needs to start its clear and shorter than its clear to Q, so RUN fell after
EN had returned, and READY's gate follows RUN two gates late. Fix: the minimum was derived again
with the reset net's transition, as above (4 ns), so the quarter pulse of 1 ns sits at the kit's
own figure for that transition. RUN falls 0.45 to 0.84 ns after EN over the corners (the
mid-hold stops below), before a 1 ns pulse ends. A pulse in that window, under the minimum, still
gives such a runt. Four units of the seq_pulse deck with EN pulses of 0.15, 0.3, 0.5 and 0.7 ns
(a run outside the project's benches) gave READY runts of 1.33 V at tt after 0.3 ns (10 time
points with RUN under VDD/2), 1.42 V at ss_hot after 0.5 and 0.7 ns (one point, after 0.5 ns) and
0.69 V at ff_hot, while 0.15 ns cleared nothing; READY was low at the next edge wherever RUN was.
The netlist from before the fix, in the same run, kept READY high with RUN low until the next edge
after 0.15 ns at tt and after 0.3 ns at ss_hot.

**Reset release timed against an invented arrival (finding Q2; flow, seq_release bench, logic
bench).** flow/constraint.sdc gave EN and RST_N a 200 ns input delay on CLK, so their recovery
and removal slacks held only for that arrival. Fix: no arrival on CLK; EN and RST_N are false
paths to the flops' clears, the warm-up chain being their synchroniser, and every path to the
outputs is bounded to 5 ns instead of the 200 ns output budget, the clear from EN and RST_N
included. The flow's worst setup slack is now that bound's, 2.131 ns (CLK to READY at the slow
corner), and hold 0.122 ns at the fast one, with no violation and the netlist unchanged on a
rerun (`signoff sim signoff/hoksa.toml flow`). Four sequencers released 0.45 and 0.15 ns before
and 0.15 and 0.45 ns after the rising edge at 3 us (seq_release, transistors): at ss_hot RUN
came at edges 3, 3, 3 and 4 counted from the one next to the release, at ff_hot at 3, 3, 4 and
4. The logic bench releases within 0.5 ns of a rising edge about 800 times a seed; its model
keeps two counts, with and without the edge next to the release, and accepts either.

**READY raced a runt HOLD (finding Q3; seq_pulse bench, transistors).** EN falling 50 ns into a
hold cleared RUN and READY together, 0.55 ns after EN at tt, and HOLD fell 0.3 ns later, a 42 ns
HOLD pulse that READY called valid. Fix: READY's gate takes EN and RST_N directly, so READY falls
two gates after them, ahead of RUN and of the clock generator's HOLD. With the clock generator
and the ADC's switch on RUN, READY falls 0.17, 0.26, 0.24 and 0.15 ns after EN at tt, ss_cold,
ss_hot and ff_hot, RUN 0.55, 0.82, 0.84 and 0.45 ns, HOLD 0.89, 1.37, 1.32 and 0.71 ns: READY
leads HOLD by 0.728, 1.111, 1.092 and 0.564 ns (the smaller of EN and RST_N), against 0.3 ns,
the setup of a kit flop (dfxtp_1, 0.26 ns at ss, 100 C, 1.60 V) that captures READY on HOLD's
fall. The netlist from before the fix gave 0.467 ns at ss_hot and 0.248 ns at ff_hot.

**No wire loads in the sequencer's netlist (finding Q4; flow/seq_spice.py).** The netlist had
the kit's cells alone, and the flow's SPEF was unused. Fix: flow/seq_spice.py reads the SPEF
and adds each net's ground capacitance to VSS and each coupling between two nets once, 25.6 fF
over 17 nets (the SPEF's net totals add to 28.7 fF, counting each coupling under both nets);
resistance is left out, tens of ohms at most. The kit's cell netlists still carry no junction
areas, so the netlist is the flow's cells with their wire capacitance, not an extraction. With
the new netlist, where BIAS_EN also shares its inverter with the flops' clears, the seq bench's
clear delay is 0.924, 1.452, 1.238 and 0.624 ns at tt, ss_cold, ss_hot and ff_hot (0.374 to
1.014 ns before), against 5 ns. The whole circuit's function_tt row reads 0.1483 mV at tt as
before (`signoff sim signoff/hoksa.toml transfer --corner tt`, OTA and bias extracted).

**Clear pulses under the minimum (seq_pulse bench's sweep, transistors).** The 4 ns minimum holds
READY under RUN, but a pulse under it can still clear RUN late and let READY rise again, so
benches/seq_pulse.sp now sweeps the pulse. After the first run, alter turns the same six units into
a sweep, with no reset: a 10 MHz clock with the same edges, the clock generators' CLK held low (the
hold phase that every pulse falls in), and each unit one pin's train of seven low pulses, 40 ns into
the hold phase that READY rose at, four periods apart. Each pin takes 0.1 ns, 0.2 to 1 ns in 0.05 ns
steps (RST_N's halfway between EN's, 0.175 to 0.975 ns) and 1.5, 2.5 and 4 ns;
benches/post_seq_pulse.py fails unless every pulse finds READY, RUN and HOLD high and CLK low and
each pin has its 21 widths, and prints runt_pulse_max_ns (the widest pulse after which READY is
above VDD/2 while RUN is below it, crossings interpolated) and runt_ready_max_ns (the longest such
stretch). `signoff sim signoff/hoksa.toml seq_pulse --corner X` on commit 1bc1a53, the sequencer the
flow's kit-cell netlist cells/hoksa_seq.spice, the clock generator its schematic:

| corner | runt_pulse_max_ns (EN, RST_N) | runt_ready_max_ns | 0.01 ns steps: runt pulses EN; RST_N | longest runt |
|---|---|---|---|---|
| tt | 0.325 (0.300, 0.325) | 0.142 | 0.29 to 0.32; 0.30 to 0.33 ns | 0.163 ns |
| ss_cold | 0.475 (0.450, 0.475) | 0.274 | 0.45 to 0.48; 0.47 to 0.49 ns | 0.287 ns |
| ss_hot | 0.475 (0.450, 0.475) | 0.227 | 0.43 to 0.49; 0.44 to 0.51 ns | 0.257 ns |
| ff_hot | 0.250 (0.250, none) | 0.014 | 0.23 to 0.25; 0.24 to 0.26 ns | 0.107 ns |

The last two columns come from the same deck with the widths set to 0.01 ns steps across each
corner's window (runs outside the benches). Shorter pulses leave RUN high, longer ones clear RUN
with READY's return under VDD/2 (under 0.5 V from 0.6 ns on at every corner). The window is 0.03 to
0.08 ns wide and its longest runt comes from its narrowest pulse, so the bench's grid reads the
widest runt pulse up to 0.035 ns low and the longest runt up to 0.09 ns low (ff_hot, where it
samples the window's tail), and may find none on one pin (RST_N at ff_hot). The window's top edge is
known to one step: READY's return after EN low for 0.5 ns at ss_hot reads 0.80 to 0.88 V, against
0.81 V, in runs of equivalent decks (the sweep's sources drawn otherwise, the 1 MHz run below).

Mechanism (ss_hot, EN low for 0.45 ns, inner nets saved in a run outside the benches, times from
EN's fall): the NAND X_3_ raises _0_ at 0.10 ns and the NOR X_6_ takes READY low at 0.23 ns; the
inverter X_4_ takes BIAS_EN, the warm flops' RESET_B, low at 0.34 ns, to 0.19 V. EN is back at 0.45
ns and _0_ low again at 0.54 ns, while BIAS_EN stays under VDD/2 until 0.87 ns. warm_0 and warm_1
clear at 0.68 ns; warm_2, whose Q is RUN with the clock generator, the wire and the hold flops'
clears on it, clears only at 0.90 ns, after its reset has ended. Meanwhile X_6_ is released by _0_
and its other input _1_ = NAND(hold_1, RUN) (X_5_) still reads both high, since hold_1 is cleared by
RUN low: READY rises again at 0.86 ns. _1_ rises at 1.05 ns, after RUN has fallen through X_5_'s
threshold, and READY falls at 1.12 ns, 0.23 ns after RUN; hold_1 clears at 1.19 ns. So the flop
whose clear outlasts the pulse is warm_2 (dfrtp_1, RUN), and the gate that lets READY rise again is
X_6_, whose gating on RUN comes two gates and RUN's slow fall late. A pulse just under the window
leaves warm_2 set, and one over it clears RUN 0.81 to 0.83 ns after EN, before READY's return
crosses VDD/2. In logic READY = hold[1] & run & active cannot outlive RUN; in the cells it does for
as long as RUN's fall takes to pass X_5_ and X_6_. The pin table's 4 ns minimum stays the rule; the
sweep records what a shorter pulse does.

A check outside the benches put the runts at 0.6 to 0.7 ns at ss_hot and 0.3 to 0.35 ns at ff_hot,
READY up for up to 0.28 ns, 0.17 ns of it with RUN low. Here the window sits 0.17 to 0.19 ns lower
at ss_hot and 0.07 to 0.09 ns lower at ff_hot, about a fifth of RUN's clear delay at each corner
(0.835 and 0.45 ns), with READY up for up to 0.42 ns (EN 0.43 ns at ss_hot), 0.26 ns of it with RUN
low. Neither the sweep's clock nor its idle clock generators explain it: the first run's deck at 1
MHz with the clock generators clocked, EN low for 0.43 to 0.51 ns at ss_hot, gave runts of 0.256,
0.223, 0.156 and 0.064 ns at 0.43, 0.45, 0.47 and 0.49 ns and none at 0.50 ns, against 0.257, 0.227,
0.168, 0.082 and none in the sweep. Nor do the pulse's edges: with 0.5 ns edges in place of 0.1 ns
the last runt at 1 MHz stayed at 0.5 ns. A RUN that clears a fifth later, from a heavier RUN net or
a width read elsewhere than at the pin at VDD/2, would move the window so; the check's deck was not
at hand to tell which.

The first run's figures are those of the deck before the sweep at every corner: at ss_hot
orphan_points 0, min_pulse_left_pct 4.696486e-05 (4.696486e-05 before), quarter_left_pct
4.696477e-05 (4.696477e-05), min_pulse_restart_edges 3 (3), ready_lead_ns 1.092 (1.092);
ready_lead_ns 0.728, 1.111 and 0.564 ns at tt, ss_cold and ff_hot as in the CI run of 641320b.

Failures met on the way:
- Each swept pin first took its train from a second source in series with its first-run source.
  Under KLU a node between two voltage sources cost 50 iterations a time point: 0.3 us of the first
  run took 91 s against 1 s with the sparse solver. Fix: no source in series.
- A VCVS that added the train to the first-run source, and one that added the 10 MHz clock to the 1
  MHz one, took the first run from 3329 to 4877 time points (36 to 73 s at ss_hot, the VCVS in CLK's
  path alone did it) and moved ready_lead_ns from 1.092 to 1.081 ns, a time-step effect (the two
  decks give 1.080 and 1.077 ns at reltol 1e-4) but a change all the same. Fix: each sweep source
  drives its node through a resistor of its own, 1 Tohm in the first run, and alter swaps it with
  the first-run source's 100 ohm; the first run takes 3343 time points (3329 before) and prints the
  figures above.
- With the clock generators clocked, each of the sweep's clock edges switched all six of them: the
  start-up and the first two pulses took 72 s against 28 s with their CLK held low. Fix: CLK held
  low in the sweep, through 1 ohm from CLK in the first run and 1 ohm to ground in the sweep.
- Cost: the deck took 124 s at ss_hot against 41 s without the sweep (ngspice alone, one core; the
  first run 46 s, the sweep 78 s), and under signoff 134, 121, 138 and 128 s at ss_hot, ff_hot, tt
  and ss_cold against 41, 55, 47 and 46 s before (ngspice alone): about 330 more core-seconds a CI
  run, three times the deck's time, over the aim of double. A reset between the runs would have cost
  1 s; the time is the sweep's own. Each pulse costs the eight clock edges that bring READY back,
  about 680 time points across six units, and the grid needs 42 pulses; 1 ns clock edges of five
  segments took 9 % off the sweep and were left out, to keep the first run's edges.

## Sequencer: the GAIN pins (rtl/hoksa_seq.sv, tb/, flow/, benches/seq.sp)

The gain-programmable version's mode change (architecture, "Mode change"; finding G3) starts in
the sequencer. Its ports are now

    hoksa_seq (clk, rst_n, en, gain0, gain1, bias_en, run, ready, selb, selc)
    .subckt hoksa_seq VDD VSS clk rst_n en gain0 gain1 bias_en run ready selb selc

with GAIN1 GAIN0 = 00 gain 1, 01 gain 2, 10 gain 4, 11 invalid; SELB is high at gains 2 and 4,
SELC at gain 4. What was built:

- two synchronising flops on CLK's rising edge for {GAIN1, GAIN0}, cleared to 00 with EN and
  RST_N like every other flop;
- an applied-gain register, cleared to gain 1, that takes the synchronised code on a rising edge
  when it is valid and differs; SELB = g1 | g0 and SELC = g1 decode from it alone, so they change
  on CLK's rise, 0.685 ns after it at tt (seq bench), while the clock generator's latches, open
  only while P1 is high, are still shut (P1 rises after the non-overlap gap, at least 2 ns);
- a change is pending while the synchronised code differs from the applied one, code 11 standing
  included (the last valid gain stays applied). A falling edge with a change pending clears the
  hold-phase chain, and READY is gated with no change pending: READY falls at the rising edge that
  synchronises a change and returns with the second hold phase after the new gain applies, as at
  start-up. A code that passes through another for a cycle (01, 00, 10) applies twice and starts
  the hold-off again. After a release the gain is 1 until a valid code has been synchronised, and
  a code other than 00 held through reset applies at the third rising edge, with RUN (a release
  clear of an edge, reset test), so READY comes at the same edge as at gain 1;
- READY = NOR(active_n, ready_n), both nets kept (`(* keep *)`), so it still falls one gate
  after the NAND of EN and RST_N (below, first failure);
- flow/constraint.sdc: GAIN0 and GAIN1 get a driving cell and no arrival on CLK, and are false
  paths into the data pins (the first synchroniser stage is the only register they reach; the
  stage-to-stage path is timed); SELB and SELC are under the 5 ns output bound with RUN and READY.

The flow's netlist has 39 cells of 16 kinds, 441 devices against 186 (11 flops, 308 of the
devices), with 63.6 fF of wire over 43 nets. Timing-driven placement put a buf_1 on BIAS_EN and one
on RUN, between each flop or gate and its port; READY's gate reads RUN's flop before that buffer,
so READY still falls before RUN.

Runs, each on the netlist committed with this section (cells/hoksa_seq.spice from the flow):

| what | command | figures |
|---|---|---|
| logic bench and reset test, RTL and gates, seeds 20261225 and 7, 20000 half periods each | `make logic`; `signoff sim signoff/hoksa.toml flow logic --corner tt -j 2` | failures 0, unknown outputs 0; a seed: 122893 / 122905 checks, 1512 / 1510 GAIN changes, 291 / 246 within 0.5 ns of a rising edge, 393 / 374 to code 11, 186 / 164 changed again within 3 ns, 194 / 211 one period later; READY fell 82 / 66 times for a change and came back 44 / 29 times; SELC rose 252 / 228 times; RUN 810 / 808, READY 285 / 281 times |
| flow | the same `signoff sim` | violations 0, setup slack 1.706 ns (slow corner, CLK through the applied register to READY against the 5 ns bound), hold slack 0.163 ns (fast corner), netlist_changed 0; ORFS 74 to 78 s |
| seq bench, tt | `signoff sim signoff/hoksa.toml seq --corner tt --samples 0` | run_edges 3, ready_holds 2, clear_delay 1.003 ns (0.924 ns before), idle 0.616 nA (0.247 nA); gain change: gain_ready_edges 2, gain_apply_edges 3, gain_ready_holds 2, READY's fall 0.805 ns after CLK's rise and 0.41 ns after HOLD's fall (seq_gain_ready_lag) |
| seq_pulse, ff_hot | `signoff sim signoff/hoksa.toml seq_pulse --corner ff_hot --samples 0` | orphan points 0, min_pulse_left 0.000111 %, restart at the 3rd edge, ready_lead 0.619 ns (0.564 before), runt pulse 0.275 ns (0.250), runt READY 0.045 ns (0.014) |
| seq_release, ss_hot | `signoff sim signoff/hoksa.toml seq_release --corner ss_hot --samples 0` | 3, 3, 3 and 3 edges for releases 0.45 and 0.15 ns before and after the edge (3, 3, 3 and 4 before: the release 0.45 ns after the edge now still makes it; the rows allow 3 or 4) |
| planted fault seq_gain_no_holdoff | signoff's own run of the fault (`signoff run --only faults` on a copy that lists it and seq_ready_early) | logic 8984 failures (seq_ready_early 11363); the clean tree's logic row 0 |

The seq bench's gain case: GAIN0 rises at 4.7 us, after READY, and the clock runs three periods at
10 MHz after 5.5 us (the logic does not depend on the period): synchronised at 5 and 5.55 us, where
READY falls, applied at 5.65 us, READY back at 5.8 us, then the clear at 6 us as before, with SELB
checked low after it and SELC low throughout. It costs 0.7 % of the deck's time points (40690
against 40399, ngspice alone at tt, the same deck without the burst and the change).

Hand mutants of the RTL, each on the random bench and the reset test (seed 20261225, a scratch
run): READY not gated by the pending change 516 failures, the hold chain not cleared 2200, code 11
applied 6077, the selects decoded from the synchroniser 18439, one synchronising stage 9681, three
stages 10821, code 11 not counted as pending 2661, the applied register not cleared 124135 (and 25
in the reset test).

Failures met on the way:
- **READY's clear two gates later (first flow run, read in its netlist).** Synthesis took READY as
  NOR(NAND3(BIAS_EN, hold_1, RUN), pending): the clear came through BIAS_EN's inverter, loaded by
  eleven flop clears, and a NAND3, where the RTL's comment and the seq_ready_lead row rest on one
  gate after EN. Cause: a fourth term in READY's AND let ABC regroup it around BIAS_EN. Fix:
  active_n = NAND(EN, RST_N) and ready_n = NAND of the rest are kept nets, so READY is one NOR of
  the two; ready_lead at ff_hot then reads 0.619 ns, above the 0.564 ns of the netlist before.
- **READY's return after a change seen 9 and 5 times a seed (first random bench).** The bench's
  EN toggles and 4 ns pulses cut most hold-offs short. Fix: GAIN changes more often while READY is
  high and seldom while it is low, and EN, RST_N and the pulses stay still for 8 half periods
  after READY falls for a change; 44 and 29 returns, under the same EN and pulse coverage minimums.
- **The model as two counts could not hold the synchronisers.** A release next to an edge may reach
  the release chain and the gain synchroniser apart, and each GAIN bit may be taken before or after
  a change within 5 ns of an edge, so the model became the set of states that those choices allow,
  pruned by the outputs at each check (at most 24 at once). Icarus 13 refused an array of packed
  structs (an assertion in elaboration) and a variable named `before` (a keyword): the states are
  parallel arrays.
- **tests/faults/seq_ready_early.patch no longer applied** to the new READY gate; its hunk now
  moves ready_n to hold[0].
- **The faults check ran the whole specification.** Its leg on the clean copy runs every row, the
  whole-circuit benches included, which cannot run on this branch (cells/hoksa.spice does not take
  the new pins yet); it was stopped, and the fault legs' own figures are those above.

Left open: the whole-circuit benches carry this netlist too, and the sequencer's devices set much
of their cost (design notes, "CI time with the sequencer"): seq_pulse at ff_hot took 350 s against
121 s, so CI time needs measuring once the top takes the pins. READY's fall at a change comes
0.41 ns after HOLD's fall at tt (seq_gain_ready_lag, a stretch row with no limit, printed at every
corner in the next sign-off run): the hold phase ending there held a valid sample at the old gain,
so an ADC that captures READY on HOLD's fall reads it high if its flop's hold time is under that
lag, and may read either value at a corner where the two edges meet. benches/startup.sp takes the
new ports but was not run here.

## The gain-programmable array (cells/hoksa_sc.spice, cells/hoksa_clkgen.spice, sizing/size_gain.py)

**Sizing table.** `python3 sizing/size_gain.py --runs RUN/build/signoff/hoksa/spec/model` reads the
model bench's corner records (here the CI run of cb4599f, OTA and bias extracted, with the script as
it stood at 2a35abc; it now reads gain-1 records of the grouped array and takes the groups' share
off C_X, so on the new records it prints other times) and prints, for
G = 1, 2, 4 at ss_hot and ff_hot and each load choice the plan names: beta, C_X (the groups'
share estimated), C_out, tau, B, the settling time by the model's own equations (sinh form, clock
delay, second-order terms), every noise term with the OTA's hold and sample terms integrated over
the loop with the switched load behind its switch (the switch's 4kTR a term of its own), the total
at the output and referred to the input, and the supply at tt. What it showed:

| load (typical) | G = 4 settling, ss_hot | G = 1 noise, ff_hot | G = 4 noise, ff_hot | supply, tt |
|---|---|---|---|---|
| 5.5 pF hardwired (the gain-1 design) | 768 ns | 276 uV | 540 uV | 67.9 uA |
| 5.5 pF hardwired, OTA current x2 | 425 ns (the loop rings with the mirror pole at G = 1) | 276 uV | 540 uV | 124 uA |
| 5.5 pF switched, on at G = 1 | 189 ns | 315 uV | 742 uV | 67.9 uA |
| 2.0 pF hardwired, 1.5 on at G <= 2, 2.0 on at G = 1 (chosen) | 367 ns | 283 uV | 654 uV | 67.9 uA |
| 2.5 pF hardwired, 1.5 + 1.5 switched | 430 ns | 281 uV | 628 uV | 67.9 uA |
| 3.0 pF hardwired, 1.0 + 1.5 switched | 488 ns | 279 uV | 608 uV | 67.9 uA |

The choice holds gain 1's rows, settles every gain with a tenth of 450 ns in hand at both corners,
keeps the supply, and gives G = 4 and G = 2 the lowest noise that settling allows; the 1.5 pF part
that stays on at G = 2 takes G = 2 from 464 to 415 uV (table). Switching all of the load (finding
G2) costs the gain-1 noise row its margin (315 uV); doubling the OTA's current breaks the supply.

**Unused groups (finding G1).** An unused group's plate is tied to X by a static 0.42/0.15 lvt
switch, so it holds no charge and its capacitance leaves X; its S1 and S2 gates stay off. Tying it
to VCM would leave its capacitance on X; resetting it to VCM through its S2 in the sample phase
would open that S2 after P1E, whose charge then lands on X (a few fC: millivolts of offset). The
gain and transfer staircases step from VCM to 1.2 V, where a floating plate showed.

**C_X at gain 1 (finding K4).** With every group switch as group A's, the noise bench read C_X =
203.0 fF at ff_hot (gain 1) against the 0.2 pF budget, and 217 pA of leakage into X (the unused
plates' switch junctions, 21 pA before). Group B's S2 halved (4/0.15, 8/0.35: 2 kohm on 1 pF, the
R_B C_S of group C's 1 kohm on 2 pF) and both groups' S2 folded in two fingers with the plate on
the shared inner diffusion: 192.6 fF and 127 pA (noise bench, ff_hot, gain 1). The model bench
then read C_X at every corner (model branch, on the unfolded switches: 202.9 fF at ff_hot, 215.5 fF
at ss_cold), and the noise bench at ss_cold 203.1 fF with the folded ones: ss_cold binds. Groups B
and C's S1 halved (1/0.15, 2/0.35: a tracking tau of 13 and 25 ns in a 490 ns sample) and group
C's S2 halved too (R_B C_S about 4 ns against a hold tau of 56 ns at gain 4): 195.8 fF at ss_cold
(noise bench, scratch copy), and gain-4 settling 389.2 and 383.9 ns at ss_hot. At gain 4 the noise
bench reads 145.0 fF. The leakage is the plates' junctions at a level near VCM, so it is an offset
and a droop, not a gain error: the droop at ff_hot grows with it (droop bench).

**Supply rejection with the groups tied to X.** The first whole-circuit run with the groups
(clean clone of 9b15aa9, stopped before its end) read the 10 kHz supply rejection 61.2 dB at
ff_hot against 64.8 dB before (CI run of cb4599f), and the 730 kHz stretch 25.6 dB against 29.4
dB, at every corner 3 to 4 dB down. An unused plate tied to X brings its switches' VDD-referenced
capacitance onto X: the PMOS halves' n-well junctions and their gates, held at VDD to keep them
off. An AC probe of hoksa_sc in hold (ff_hot, X and OUT held, 1 V on VDD) read C(VDD, X) = 9.0 fF
at gain 1 against 2.7 fF at gain 4, where the plates are driven; without the groups' S2 PMOS 5.3
fF, without their S1 PMOS too 3.8 fF, without the ties 2.7 fF. The groups' S2 only ever pass VCM
(0.8 V), where an lvt NMOS alone conducts: 8/0.15 in two fingers reads 1.7 kohm at ss_cold (4/0.15
4.7 kohm, 12/0.15 0.9 kohm; op point, VGS = 0.82 V), so groups B and C now have NMOS-only S2 and
the clock generator no gated copy of P2B. S1 keeps its PMOS: VIN reaches 1.0 V at gain 2.

**Load switches.** Transmission gates of twice S2's width (16/0.15, 32/0.35) took rising settling at
gain 1, ss_hot, from 314.1 ns (the gain-1 design, CI run of cb4599f) to 340.6 ns (324.7 ns fall);
the same circuit with the switches shorted read 323.9 ns and with the groups removed 332.6 ns
(settle bench, scratch copies, ss_hot). Doubling the switches made it worse, 352.9 ns: the cost is
an on switch's channel (about 120 fF to its static gate lines), not its 0.3 kohm, which leaves
OUT's lag on the load under 3.4 mV while slewing and 0.02 mV at 300 ns (settle deck with the load
node saved). As S2's size (8/0.15, 16/0.35): 335.3 ns rise and 321.4 ns fall at gain 1, 384.3 and
378.9 ns at gain 4 (ss_hot), and the gain-1 noise at ff_hot 285.5 uV (283.0 with the larger
switches; the switch's own term 22.3 uV).

**Group phases (finding G3).** The clock generator latches SELB and SELC while P1 is high and gates
each group's copy of P1, P1B, P2, P2B with the latched select. A first cut with NOR2 and NAND2 of
the parent's pre-driver node read its copies inside their parents by 31 ps at tt (clkgen bench), a
race of drive strengths. Now an active-high copy is NOR3 of the pre-driver, the parent's active-low
phase and the inverted select, so it rises only an inverter after its parent, and falls on the
pre-driver through a pull-down four times the parent's for its load; an active-low copy is NAND3
of the parent's inverted pre-driver, the select and the active-high copy: 95 ps at tt, 81 ps at
tt -40 C (clkgen bench). A select that changes 0.5 ns after CLK rises reaches the groups 6.6 ns
after P2 and HOLD have fallen (tt), and no group's hold phase rises before the next hold. The
clkgen bench now runs the generator at gain 4 with the real switch network: 2.7 minutes a run
against 42 s (a fixed 20 ps step over twice the devices); a 0.2 ns largest step took it to 1.8
minutes but moved HOLD's lead over P2 by 20 ps, so the step stays.

**A trap in the static benches.** The noise and stability benches drive the groups' phases with
B-sources from the gain parameter. Written `{gsb} * v(P1)`, ngspice took the braced parameter as the
whole value: every group phase sat at 1 V, and the hold slice at gain 1 had OUT 727 mV off its
target (noise bench, ff_hot, failed on its operating-point check). Parameters are now bare in
B-source expressions.

**Gain error at gain 4 and the OTA's gain at the swing ends.** The gain bench at gain 4 (staircase
of outputs 0.4 0.6 1.0 0.8 1.2 V) reads 0.1184 % at ss_hot and 0.1067 % at ff_hot against 0.15 %
(0.0665 % at tt), the held error within 0.43 mV of VCM + 4 (VIN - VCM); at gain 1 0.0500 % and
0.0504 %. The margin at ss_hot, 0.0316 %, is over a fifth of the limit (0.030 %), so the OTA's
output stage keeps its gain (67.2 dB at OUT = 0.4 V, ss_hot, against the 73 dB budget line that
stands in signoff/pending after five attempts); a sixth attempt would mean a new output stage,
drawn again with the stress care of the drawn core. The margin is thin: capacitor mismatch is not
in the gain-4 rows (the 30-seed gain row runs at gain 1, 0.093 % worst).

**Other gain-4 figures** (schematic of hoksa_sc and hoksa_clkgen, OTA and bias extracted): supply
rejection at 10 kHz 65.2 dB at ff_hot (730 kHz 29.5 dB), phase margins 80.7 deg in hold and 67.3
deg in sample at ff_hot, supply 72.6 uA at ss_hot and 79.3 uA at ff_hot in the gain deck.

## Noise at gains 2 and 4

The specification's noise row, 300 uV at the output, is printed at every gain with the figure
referred to the input beside it (finding G4). At gain 4 the noise bench reads 688 uV at ff_hot
(172 uV referred to the input) and at gain 2 437 uV (218 uV), scratch runs at e84ba8a; in the CI
run of 30cc2b9, gain 4 reads 683 uV (171 uV) with the final group switches. The OTA's frozen
sample-phase term,
X's noise times (C_S + C_X)/C_F = 4.2 at gain 4, is 527 uV of it, and the hold term 405 uV. Within
80 uA and 450 ns the row is out of reach (sizing table above). Three attempts, noise bench at
ff_hot and settle bench at ss_hot, gain 4:

1. 2.0 pF of the load hardwired, the rest off at gain 4 (the design): 688 uV, settling 384 ns.
2. 3.0 pF hardwired (1.5 pF units): 634 uV, settling 499 ns rising and 494 ns falling: fails the
   settling row.
3. The switched 3.5 pF joined to OUT in the sample phase only (its switches driven by P1 at gain 4,
   a scratch copy of the noise bench), which lowers the frozen OTA term and leaves the hold alone:
   609 uV, still twice the row, for a control line and a recharge of 3.5 pF every sample.

So the rows stand unmet in signoff/pending with their figures; settling, gain error and supply
gate every gain.

## Model (model/hoksa_model.py, benches/model.py)

**Model 11 % fast with the mirror pole taken at Gm's -45 degree point (`signoff sim
signoff/hoksa.toml model --corner ss_hot`, branch model from b6b2228, OTA and bias extracted).**
The first cut read the mirror pole where Gm's phase reaches -45 degrees, 17.7 MHz. Against
tau = 44.6 ns that puts the closed loop's poles at 32 and 12.6 ns, and the model gave 283 ns
(rise) against the transistors' 318 ns, -11.1 %. Cause: Gm's lag is not one pole's (the
symmetrical OTA's mirror doublet). Its phase at 1, 3.6 and 10 MHz implies a pole at 23.5, 23.2
and 21.4 MHz, and its magnitude is still flat at 3.6 MHz, so the -45 degree point overstates the
lag where the loop crosses over. Fix: the bench takes the one pole that gives Gm's phase at the
hold loop's crossover, 1 / (2 pi tau). That gives 23.2 MHz and 305 ns, -4.1 %.

**The output step is 0.46 V, not the architecture's 0.73 V (same run).** The OTA's output starts
the hold at its reset level, VCM, and the ADC's 0.5 pF, precharged to the opposite full scale,
pulls it 60 mV further away. So the step that the OTA slews and settles is 0.46 V at every
corner, not the ADC's own excursion. The settle deck shows the same thing: at ss_cold OUT falls
from 0.800 to 0.744 V as HOLD rises, then settles to 1.200 V. The model takes dV_eff from charge
conservation with the measured capacitances (0.4599 to 0.4607 V). B is therefore 1.9 to 2.8,
not 4, and the slew budget line reads 69 to 93 ns against 150 ns.

**The clock deck's threshold from {vdd} inside .control (first run at ss_hot).** ngspice does
not substitute parameters there ("RHS vdd / 2 invalid"), so both measures failed and the bench
stopped, as it must. This is the clock-generator bench's old slip, written again. Fix: the bench
writes the threshold into the deck as a number.

**The held error took A at the final level for the whole step (finding M1).** The model held
OUT at VCM + (C_S/C_F)(VIN - VCM) / (1 + 1/(beta A(OUT))), as if the OTA had the gain of the
final level all the way from VCM. Its input is the integral of dv / A(v) from VCM to OUT, so
where A falls towards the swing's end the old form counted the end's low gain over the whole
step: with A 2000 at 0.4 V and 8000 at 0.8 V, beta 0.5, it gave 0.3996 mV where the integral gives
0.2162 mV (tests/test_model.py, test_held_error_integrates_the_gain). Fix: the model integrates
1/A(v) over the measured gains, in dB between 0.4, 0.8 and 1.2 V, and the model bench judges its
held outputs at the gain bench's five inputs with the gain bench's own endpoint and segment
slopes. At ss_hot the model's gain error reads 0.0707 % against the transistors' 0.0472 %
(`signoff sim signoff/hoksa.toml model --corner ss_hot` on 08054bb, OTA and bias extracted;
0.0925 % with the old form in the CI run of c6df16f).

**The mirror pole's second-order term acted through slewing too (finding M3).** The term was the
settling of the loop's real poles and R_B C_S less the one-pole tau ln(1/eps), over the whole band,
while the slewing OTA's current is fixed for B - 1 time constants and the poles act only on what
is left after it, an error of dV / B. Fix: the term runs over the linear part alone, from the
band eps B (eps where B <= 1); the bench prints each edge's sinh time split into its slew and
linear parts. At ss_hot the model now reads 310.8 / 307.9 ns against the transistors' 318.3 /
311.4 ns, -2.3 % (same run; -4.1 % before, 5.6 ns faster).

**The model's tests missed factor-of-2 and swapped-edge slips (finding M2).** The only whole-edge
test bracketed 200 to 400 ns. New hand-worked cases in tests/test_model.py: two unequal whole
edges through the rise and fall forms (329.62 and 577.91 ns, every step written out), the
held-error case above, a noise-terms case at 27 C (224.11 uV), the hold and sample loads with C_X
in beta, and a known-phase case for the bench's mirror-pole measure (a one-pole Gm at 30 and
60 MHz read back, a lead and a garbled row refused). `make model-slips` (tests/model_slips.py)
applies each slip to a scratch copy and runs the tests: all 11 caught on 08054bb (slew edges
swapped, Gm levels swapped, clock delay doubled, C_F beta for C_F (1 - beta), R_VCM dropped, the
second-order term dropped or applied through slewing, kT in Celsius, beta dropped from the hold
noise, C_X dropped from beta, A at the final level). No slip is a listed miss.

**A corner record filed under another corner was accepted (finding M5), and the datasheet took
garbled model figures (finding M4).** read_corner now compares the record's corner name, supply
and temperature with the corner it is read for: the model bench with its own corner, make
linearity with the folder's corner in the locked limits file. doc/datasheet.py reads the model
bench's logs strictly: any `name =` line that is not a number (`24x3.1`, `nan`) is an error, as
is a figure that one corner prints and another does not, and the model table names its view
(tests/test_datasheet.py).

## Model: the gains (model/hoksa_model.py, benches/model.py, model/linearity.py)

**What the model bench measures at a gain.** The bench reads the gain from SIGNOFF_GAIN (a row's
at = {gain = 4}; 1 otherwise) and sets every deck it writes to it: the hold slice drives the
groups' phases and selects as the clock generator gives them (a used group's S2 closed with P2,
an unused group's switches open and its plate tied to X, the load switches on GBN and GCN), so
C_S is the used groups', C_X holds the unused groups' plates and switch junctions, and C_o the
load that the gain switches in. A second instance with gain 4's network (both load switches
open) gives the switched part, C_sw, by difference: at gain 4 it reads 0 exactly, which the bench
checks. Each group's S2 has its own instance, the clock deck latches SELB and SELC at the gain,
and the settle deck runs with `.param gain=G`. The record names its gain; read_corner refuses a
record of another gain, and a record whose C_S / C_F is not its gain's unit count (16 / 4 at
gain 4) within 2 %. The hold slice now carries the top's 3 fF of X wire, as the noise and
stability slices do.

**The model per gain.** beta and C_out take the gain's C_S, C_X and C_o. R_B C_S becomes the
Elmore delay of the charge that the used plates give up, each through its own S2 and all through
the VCM source: R_VCM C_S + sum_k R_k C_k^2 / C_S (gain 1: (R_on + R_VCM) C_S as before; gain 4
at ss_hot 3.25 ns, group C's 2 pF on a switch of group A's size carrying the most). The
full-scale step samples VIN = VCM +- 0.4 V / G. The noise lists each used group's S1 and S2,
kT C_k / C_F^2 (an unused group's terms print 0), the frozen sample terms times
(C_S + C_X) / C_F, the hold term, and the load switches' own term, kT C_sw / (C_a (C_a + C_sw))
in hold and again, frozen, in sample: equipartition over the switched load, whose R_sw C acts at
some hundred MHz, far above the loop.

**Figures** (`signoff sim signoff/hoksa.toml model -j 2 --corner CORNER --samples 0`, one corner a
run, which runs rows model and model_gain_4 at that corner, gains 1 and 4; gain 2 with
`--at gain=2`; at commit 761e04a's bench, OTA and bias extracted, the switch network and the clock
generator schematic). Settling in ns, model / transistors, rise and fall; the error is the worse
edge's:

| gain | corner | rise | fall | error (%) | C_X (fF) | beta | C_out (pF) | gain error (%) | noise (uV, out / in) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | 253.5 / 262.2 | 249.2 / 245.8 | 3.32 | 209.2 | 0.453 | 6.98 | 0.036 | 222 / 222 |
| 1 | ss_cold | 260.6 / 279.7 | 255.2 / 256.1 | 6.83 | 215.5 | 0.457 | 7.68 | 0.032 | 183 / 183 |
| 1 | ss_hot | 330.5 / 342.7 | 327.6 / 326.6 | 3.55 | 209.3 | 0.458 | 7.83 | 0.069 | 243 / 243 |
| 1 | ff_hot | 255.7 / 264.3 | 252.6 / 253.4 | 3.28 | 202.9 | 0.448 | 6.24 | 0.056 | 277 / 277 |
| 2 | tt | 247.8 / 255.4 | 245.1 / 243.8 | 2.99 | 182.0 | 0.314 | 5.00 | 0.050 | 330 / 165 |
| 2 | ss_cold | 253.8 / 269.1 | 250.4 / 254.0 | 5.69 | 187.3 | 0.316 | 5.52 | 0.044 | 270 / 135 |
| 2 | ss_hot | 330.3 / 342.4 | 328.5 / 330.4 | 3.54 | 180.4 | 0.317 | 5.61 | 0.103 | 362 / 181 |
| 2 | ff_hot | 251.9 / 260.9 | 250.0 / 253.2 | 3.46 | 176.9 | 0.312 | 4.45 | 0.095 | 412 / 206 |
| 4 | tt | 275.2 / 281.4 | 273.9 / 277.0 | 2.21 | 148.8 | 0.194 | 3.49 | 0.079 | 523 / 131 |
| 4 | ss_cold | 282.1 / 295.6 | 280.2 / 289.9 | 4.56 | 153.0 | 0.195 | 3.91 | 0.069 | 427 / 107 |
| 4 | ss_hot | 373.8 / 385.7 | 373.3 / 380.2 | 3.10 | 145.5 | 0.195 | 3.93 | 0.167 | 577 / 144 |
| 4 | ff_hot | 282.9 / 290.2 | 282.6 / 287.8 | 2.51 | 145.0 | 0.194 | 3.09 | 0.155 | 656 / 164 |

Row model_gain_4 reads 3.10 % at ss_hot against 15 %; row model at gain 1 3.28 to 6.83 %. The
noise column is the model's estimate, not the noise row's bench. At ss_hot the gain-4 noise is
305 uV of hold term, 414 uV of frozen sample term, 141 uV of S3, 70, 70 and 98 uV from each of
groups A, B and C's S1 and S2, 95 uV of the ADC switch; at gain 1 the load switches add 44 uV.

**C_X over its 0.2 pF budget at gain 1 (finding K4).** The model bench prints C_X at each gain:
202.9 to 215.5 fF at gain 1, 176.9 to 187.3 fF at gain 2, 145.0 to 153.0 fF at gain 4. At ss_hot
unused group B adds 28.9 fF and unused group C 34.9 fF (the differences between the gains), where
sizing/size_gain.py estimated 22 and 30 fF less a tie's 1.5 fF. Gain 1's C_X is over the
architecture's 0.2 pF budget at all four corners, by 3 to 16 fF; beta at gain 1 is 0.448 to 0.458.
The model carries it as measured; the array's switches are not resized here.

**Gain 1 settles about 28 ns slower than before the groups.** The transistors' settle deck at gain 1,
ss_hot, reads 342.7 / 326.6 ns against 314.1 / 306.4 ns in the CI run of cb4599f, before the
array had its groups and switched load: C_out 7.83 pF and C_X 209 fF, where the model of that run
had about 7.5 pF and 138 fF. The settling rows (450 ns) still hold with 107 ns to spare; the 300 ns
stretch rows are further out.

**The model's gain error at gain 4 reads over 0.15 % at ss_hot and ff_hot.** Judged as the gain
bench judges (worst of the endpoint and each segment slope against 4), the model gives 0.167 %
(ss_hot) and 0.155 % (ff_hot) at gain 4, 0.103 and 0.095 % at gain 2. Cause: 1/beta is 5.1 at
gain 4, and the OTA's gain at the swing ends is 67.2 dB (ss_hot) and 68.1 dB (ff_hot), under its
73 dB budget line (row ota_gain_ends, pending): the steepest segment, 0.4 to 0.6 V at the output,
reads 3.9933 at ss_hot. The endpoint gain error in doc/linearity.md is -0.112 % there. The gain
bench at gain 4 on the transistors is what judges it; the model says the gain row at gain 4 binds
on the OTA's gain at the swing ends, as the architecture's gain-error budget foresaw.

**Rise at ss_cold: a slow tail that the model does not carry.** The model is fast on the rising
edge at ss_cold at every gain (-6.8 % at gain 1, -5.7 % at gain 2, -4.6 % at gain 4) and within
4 % elsewhere. The transistors' rising error at gain 1 falls with a time constant of 32 ns from
4.3 to 0.9 mV and 36 ns on to 0.3 mV, then 44 ns and about 68 ns below it (settle_rise.dat of the
ss_cold run); the falling edge keeps 23 to 27 ns to the end. Its cause is not found; the model's 15 % holds with 8 % in hand there.

**The planted model fault after the change.** model_linear_settling (the linear estimate for the
sinh form) recomputed on the gain-1 records of these runs reads -19.7 % at ss_cold, -14.1 % at tt,
-10.8 % at ss_hot and ff_hot: the row still refuses it, at ss_cold alone. The fault's patch is
rewritten on the model as it now stands, so that it applies without fuzz.

**`signoff sim --at gain=2` names its folders CORNER_gain_2.0.** A row's at = {gain = 4} gives
CORNER_gain_4, a `--at gain=4` on the command line CORNER_gain_4.0 (seen in the first gain-4 run).
make linearity reads either, refuses a corner that has both, writes a gain whose run folder is
absent as not run, and stops on a folder without its record or with a record of another corner or
gain (tests/test_model.py). doc/linearity.md is made from the records of the runs above, copied
into one folder with their times kept.

**sizing/size_gain.py on the new records.** The table reads gain-1 records, whose C_X now holds
both unused groups, so it takes those groups' estimates off per gain rather than adding them. Its
estimates under-read the groups (see C_X above), and at gain 4, ss_hot, it gives 406 ns against
the bench's model 374 ns and transistors 386 ns, so on these records it names another load
option; it is a record of the choice made, and its estimates stand until it is fed the per-gain
records.

Tests: `make test`, 182 passed (tests/test_model.py: beta, C_out, C_phi1, the groups and R_B C_S
at gains 2 and 4, the step at gain 4, every noise term at gain 4 and the load switch's at gain 2,
each by hand; a gain-4 record refused where gain 1 or 2 is expected, a mislabelled and a gain-3
record; linearity's not-run rows and its refusals). `make model-slips`: 18 of 18 caught, 7 of them
new slips of the gains (the input not divided by G, every group counted at every gain, a group's
S2 times the whole C_S, group A's S2 for every group, the load switch's sample part dropped or its
term on the whole load, the gain of the record not compared).

## CI time with the sequencer

**The sequencer doubled the cost of every whole-circuit run (first `.ci/run` with it, clean clone
of 07fdae8, 8 cores).** The transfer bench at tt took 106 s against 43 s before (24.1 and 20.9
thousand time points: the cost per point went from 2.1 to 4.4 ms), and one 61 us run of the psrr
deck took 12 min. Cause: the flow's netlist had 298 devices, about as many as the rest of the
circuit: six hold buffers, five port buffers and three clkbuf_8 in a clock tree for five flops.
The run would have taken about 45 minutes. Fixes: (1) the flow keeps the ports unbuffered
(DONT_BUFFER_PORTS: they drive blocks tens of um away at 1 MHz), builds its tree of clkbuf_2, and
holds 0.05 ns of uncertainty for hold (jitter cancels on one edge) with 0.25 ns for setup: no hold
buffers, 5 flops and 8 other cells (176 devices), hold slack 0.126 ns, setup 298 ns; (2) the held-sample decks
step at most 1 ns, where 0.5 ns forced about 70 % of their points: 15.0 against 23.8 thousand
points for the transfer bench at tt, with the same held samples to 0.01 uV (0.14833 against
0.14834 mV worst error) and settling at ss_hot 318.36 and 311.49 ns against 318.39 and 311.53 ns;
(3) signoff starts the psrr benches first, and the drawn blocks' configurations run beside the
whole circuit's; (4) the offset bench, run 90 times for the mismatch rows, ends after two held
samples, one after each precharge level, in place of three: 0.045034 against 0.045025 mV at tt.

**Still 35 min 8 s (`.ci/run` on a clean clone of b8de70b, green, SIGNOFF OPEN with only pending
rows failing, all five faults caught).** The whole circuit's spec took 1567 s and its faults 477 s.
ngspice's own count (rusage, transfer bench at tt) put 42 of 61 s in device evaluation, at 3.5
iterations a point: the cost is the devices, not the solver. Its bypass option cut the time by
a fifth but moved the held samples by 6 uV (0.14187 against 0.14831 mV worst error), too much
for a bench that reads 12 uV tones, so it is not used. Fixes: (5) the held-sample decks step at
most 2 ns: the transfer bench at tt reads 0.14831 against 0.14833 mV (1 ns) with 10.8 against
15.0 thousand points, the settling at ss_hot 318.25 and 311.36 ns (1 ns: 318.36 and 311.49),
the gain error at ss_hot 0.04717 % as before, the offset at tt 0.045037 mV; (6) the psrr rows
fit 40 held samples in place of 50 (the architecture allows fewer where CI's time asks for it,
shown on the known answer), 51.1 us runs in place of 61.1 us; (7) the drawn blocks' sign-off
runs at a lower priority, on the cores that the whole circuit's leaves idle in its faults, where
each fault's corners run two at a time.

**The 2 ns step against the sequencer's flops (review of the change).** benches/seq.sp keeps a
0.2 ns step because, at the default tolerances and a 2 ns step, a flop of the chain passed its
data half a period early. The whole-circuit decks run at reltol 1e-5, which sets the step at every
edge: in the CI run of 17b4d73 all 142 held-sample runs (transfer, gain, offset, psrr and their
mismatch samples, every corner) saw RUN at 3 us (three idle hold phases before the first) and
READY after one hold. The settle bench, which read no READY, now checks it the same way
(post_settle.py --ready, also in the model bench): READY at 4.5016 us at tt and 4.5019 us at
ss_hot in that run, the stretched hold after it. The supply bench keeps its 0.5 ns step, as it runs at the default tolerances. Every
held-sample bench now fails unless READY rises after exactly one hold phase, so a flop that a
long step let through early cannot pass unseen.

**Over the 30 minutes again with the redrawn blocks (`.ci/run` on a clean clone of 397ab29, green,
SIGNOFF OPEN with only pending rows failing, all eight faults caught): 31 min 19 s.** The whole
circuit's spec took 1337 s (1181 s on c6df16f) and its faults 489 s. Causes, read from the run
folders' times: the dummies of the stress-matched layouts, which ngspice evaluates like any device
(82 of the 198 extracted devices of the OTA and bias, against 15 and 17 instances in their
schematics), and the new seq_pulse and seq_release benches (about 340 core-seconds). The faults
take the longest of their runs: signoff gives each of the eight faults one core, so the two
model-bench faults (model_linear_settling, ota_tail_half_width) run the model bench's four
corners one after another, about 120 s each (its blocks deck 30 s, its clock deck 20 s, the
settle deck 60 s). Fixes: (8) the transient decks run ngspice's KLU solver in place of the sparse
one: the transfer deck at tt took 44.2 s against 49.4 s alone on an idle machine, and every
figure of transfer, settle, gain, offset, supply, clkgen, seq, seq_pulse, psrr, psrr_known and the
model bench at tt (`signoff sim ... --corner tt` of the change) equals the CI run's to numerical
noise: held samples within 15 nV, the gain error 0.03043 against 0.03043 %, the psrr tones within
6 nV (the no-tone floor 0.5 against 6.5 nV, its bound 6 uV), settling to 0.1 ps; (9) the model
bench's clock deck steps at most 0.1 ns in place of 0.02 ns: 7 to 9 s against 24 to 26 s a corner,
the CLK-to-P2 delay within 25 ps at every corner (tt 8.961 against 8.986 ns, ff_hot 6.394 against
6.418 ns), and the model's settling error at tt 3.285 against 3.275 %. The startup bench keeps the
sparse solver: under KLU its run at tt had not ended after 16 min (86 s with the sparse solver),
so it was stopped and left as it was. The noise decks keep the sparse solver as before (KLU breaks
`.noise`).

**Result: 24 min 41 s (`.ci/run` on a clean clone of c56a63a with an empty HOME, green).** The
whole circuit's spec took 1080 s against 1337 s and its faults 354 s against 489 s; every figure
of the spec table moved by no more than the noise of a rerun (settling at ss_hot 314.15 and 306.39
ns as before, psrr_730k at ff_hot 29.380 dB as before, the psrr floor 0.47 nV against 6.5 nV
under its 6 uV bound), and the model's error at tt moved from 3.275 to 3.285 % with the clock
deck's step. SIGNOFF OPEN for the whole circuit (ota_gain_ends alone fails, as pending), SIGNOFF
PASS for hoksa_ota and hoksa_bias, all eight faults caught.

**A comment edit broke a planted fault's patch (`.ci/run` on a clean clone of fbf396b: SIGNOFF
FAIL, faults 7 of 8).** Rewording the stress comment beside xmb1 in cells/hoksa_bias.spice left
tests/faults/bias_unit_at_break.patch with stale context lines, so `patch` refused its cells hunk
and signoff counted the fault as an error; every spec row read as in the run of c56a63a. Fix: the
patch's context follows the new comment; every patch in tests/faults/ applies to a fresh copy of
the tree (`patch -p1 --dry-run`), checked before the next run.

## Sampling instant (aperture delay)

**How the bench reads it (benches/aperture.sp, benches/post_aperture.py).** With bottom-plate
sampling the charge on X is fixed when S3 opens, on P1E's fall. The deck drives VIN from its
source through the bench's 1 kohm with a triangle of 25 mV/us (the steepest slope of a 10 kHz
full-scale sine) that rises through VCM as hold 1 starts and falls through it as hold 2 starts,
both with READY high, the ADC precharged to 0.4 V before both. Each held sample gives e = OUT (2
ns before HOLD falls) minus v(vin) at the pin at CLK's 50 % fall at the pin; a sample taken d
after that fall holds e = offset + s d, so d = (e_up - e_down) / (s_up - s_down), with each slope
fitted to the pin over the last 200 ns. The offset cancels: the same runs read 0.0451 mV at tt,
the offset bench's 0.04512 mV. aperture_delay_ns is d, negative when the effective instant comes
before CLK's fall; p1e_delay_ns is CLK's fall to P1E's fall at S3's gate (v(xdut.p1e));
lag_after_p1e_ns = p1e_delay_ns - aperture_delay_ns is how far before P1E's fall the held sample
was effectively taken. The run is 6.1 us.

**Figures** (`signoff sim signoff/hoksa.toml aperture --corner X`, commit 0316b4b, the schematic
with the OTA and bias extracted; the wall time is the whole command's, ngspice's from its deck
written to its log):

| corner | aperture_delay_ns | p1e_delay_ns | p1eb_delay_ns | lag_after_p1e_ns | wall, ngspice |
|---|---|---|---|---|---|
| tt | -5.11 | 0.598 | 0.498 | 5.71 | 25.8 s, 22.9 s |
| ss_cold | -26.47 | 1.049 | 0.914 | 27.51 | 27.0 s, 24.4 s |
| ss_hot | -12.61 | 0.779 | 0.633 | 13.39 | 25.5 s, 22.8 s |
| ff_hot | -4.20 | 0.443 | 0.360 | 4.65 | 26.6 s, 23.9 s |

The effective instant lies 4.2 to 26.5 ns before CLK's fall at the pin: the clock generator's 0.4
to 1.0 ns to P1E is outweighed by the input network's lag. The bench adds about 100 s of ngspice
over the four corners to the whole circuit's spec run.

**What sets it.** At the instant S3 opens, the ramp drives i = C_S s from the pin through S1, C_S
and S3 into OUT, and three terms, each an input time constant, put the held charge that far behind
the pin: B lags the pin by i R_S1 (R_S1 C_S); OUT sits i R_S3 under X, and C_F keeps that drop
(R_S3 C_S, with C_S = C_F); and the OTA sinks i only with X moved i/Gm off its level, which C_S
and C_X keep ((C_S + C_X)/C_F times C_S/Gm, with C_X taken as 0.13 pF, the noise bench's 134 fF).
Read from X, B, OUT and the pin at P1E's fall, up against down, in the same decks run again by
ngspice in each run folder (its deck and .spiceinit) with v(xdut.x) and v(xdut.xsc.b) saved too,
which read the same delays:

| corner | S1: R_S1 C_S | S3: R_S3 C_S | X: OTA Gm | sum | lag_after_p1e | rest |
|---|---|---|---|---|---|---|
| tt | 0.94 ns | 2.03 ns | 2.74 ns (Gm 0.41 mS) | 5.70 ns | 5.71 ns | 0.01 ns |
| ss_cold | 7.39 ns | 17.49 ns | 2.71 ns (0.42 mS) | 27.59 ns | 27.51 ns | -0.07 ns |
| ss_hot | 2.91 ns | 6.82 ns | 3.72 ns (0.30 mS) | 13.45 ns | 13.39 ns | -0.06 ns |
| ff_hot | 0.55 ns | 1.12 ns | 2.80 ns (0.40 mS) | 4.47 ns | 4.65 ns | 0.18 ns |

The rest, S3's turn-off about P1E's half-supply crossing (P1EB has opened S3's PMOS 0.08 to 0.15
ns earlier) and the error of the C_X estimate, is within 0.2 ns. S3's on-resistance carrying the
ramp current is the largest term at the slow corners (17.5 of 27.5 ns at ss_cold, where S3 reads
15.4 kohm against its 20 kohm budget in the switches bench): S3 was sized for the reset and its
charge on X, not for the instant. Since S3 passes VCM alone, its term and X's do not move with the
input; S1's does, and the bench reads it at VCM, where the S1 transmission gate is at its highest
resistance and the sine is steepest. A wider S3 would shorten the slow corners' instant in
proportion, at the price of its channel charge, which the dummies must take back under the -65 dB
supply budget; no row asks for it yet.

**Slope check (ss_cold, commit 0316b4b with `.param slope` changed for the run).** 10, 25 and 100
mV/us read -26.479, -26.465 and -26.396 ns: the lag is an input time constant, the same at any
slope, to 0.1 ns.

**The delay read after CLK's fall by the first reckoning; it comes before.** The bench was first
written on the idea that S3's turn-off puts the sample after P1E's fall; tt read d = -5.11 ns.
Cause: an RC network that tracks a ramp holds the input of a time constant earlier, so every
tracking term moves the effective instant before the switch opens. Fix: none in the circuit; the
post script prints the delay signed and the lag after P1E as a positive time, and the tests hold
both signs (an instant 20 ns after the fall and one 6 ns before it).

**A rerun outside signoff read 0.18 ns off.** The ss_cold deck run by ngspice in a copy of its run
folder read a lag of 27.33 ns against signoff's 27.51 ns. Cause: the copy had no .spiceinit, so
ngspice ran without signoff's settings (ngbehavior=hsa among them). Fix: the run folder's
.spiceinit copied beside the deck; the reruns then read signoff's figures to 0.1 ps.

## Droop of the held output (benches/droop.sp, benches/post_droop.py)

A check that stopped CLK low for 20.5 us saw OUT drift 19.3 uV/us at ss_hot and 23.8 uV/us at
ff_hot, and the sample read at the restart, READY high, 0.46 and 0.64 mV off: READY does not time
the hold. The droop bench holds 0.4 V and then 1.2 V for 3 us each with the clock stopped, fits
OUT from 1 us after CLK falls to 10 ns before it rises (the edge's first half moves OUT by
microvolts), and fails unless the slopes of the window's halves agree. Runs: `signoff sim
signoff/hoksa.toml droop --corner C` of commit 9445b46, the schematic with the OTA and the bias
extracted, one run at a time on an 8-core machine under a load of 8 to 10:

| corner | drift at 0.4 V | drift at 1.2 V | hold within 0.4 mV | share of gain error | points | wall |
|---|---|---|---|---|---|---|
| ss_hot | 19.358 uV/us | 18.288 uV/us | 21.24 us | -6.7e-5 % | 8585 | 32.3 s |
| ff_hot | 25.132 uV/us | 25.089 uV/us | 16.41 us | -2.7e-6 % | 8670 | 31.7 s |
| tt | 0.0015 uV/us | 0.0015 uV/us | 0.26 s | -4.8e-10 % | 8843 | 30.0 s |
| ss_cold | 0.0049 uV/us | 0.0049 uV/us | 82 ms | -1.9e-10 % | 9003 | 37.4 s |

The hold limits come from the fitted lines (post_droop.py says so in its log); OUT rises at both
ends. In a 1 MHz cycle the droop adds 12.5 uV (ff_hot) and 9.7 uV (ss_hot) to the held value at
the read, the same at both ends to 0.6 uV, so it is a part of the offset rows and moves the gain
by under 1e-4 %.

**Cause: the junctions of S3 and its dummies on X.** In hold X is the OTA's virtual ground, so a
current I out of X flows through C_F and OUT ramps at I/C_F. Device probes (ngspice's @m...[ibd],
[ibs], [id], the gate and GIDL currents) on every device that touches X, in a scratch copy of
commit 9445b46's run decks at ff_hot and ss_hot whose OUT equals the bench's to the last digit:

- out of X, n+ to the substrate: S3's NMOS drain 13.42 pA, the NMOS dummy's two diffusions
  16.28 pA; into X, p+ from the n-well at VDD: S3's PMOS drain 3.49 pA, the PMOS dummy 4.24 pA.
  Net 21.97 pA at both hot corners: the kit's MOSFET junction parameters move with temperature,
  not with the process corner. Solved for area and edge from S3's NMOS (0.29 um2, 2.58 um) and
  the dummy's (2 x 0.145 um2, 2 x 1.58 um), the NMOS junctions leak about 4.9 pA/um of edge and
  2.4 pA/um2: the edges carry 95 %.
- S3's off channel, OUT to X, the only part that moves with the output: ff_hot 0.037 pA out of X
  at 0.4 V (through the NMOS) and 0.014 pA in at 1.2 V; ss_hot 0.002 pA and 1.221 pA, the PMOS
  at 1.2 V having its gate at VDD = 1.62 V, 0.42 V above its source. That 1.22 pA is the ss_hot
  difference between the ends, 1.07 uV/us.
- the OTA's input gates: zero (the kit's models set igcmod = igbmod = 0); S3's gate and GIDL
  currents: zero; S1 and S2 on B: V(B) moves by under 1e-7 uV/us, since S2 carries B's leakage to
  VCM, so nothing reaches OUT.
- check: the net current over the measured slope gives 875.7 fF at ff_hot against C_F at cap low
  (874.9 fF) and 1135.1 fF at ss_hot against C_F at cap high (1133.9 fF).

At ss_cold the probes find no current into X (junctions of 1 to 2 fA that cancel); the
4.9 nV/us left is 5.5 fA on C_F, under the solver's abstol of 10 fA at X, and is taken as the
floor of the run. The circuits are not changed here. The levers, for a later change of
hoksa_sc: the NMOS dummy's diffusions carry three quarters of the net current, and the NMOS edge
on X could be shortened or a PMOS edge sized to cancel it, each against S3's charge-injection
budget (switches bench).

**ngspice's gmin read as leakage.** The first runs, with the held-sample decks' options (`signoff
sim` of the deck before gmin was set, at ff_hot and ss_hot, and commit 9445b46's tt run deck rerun
without it), read 23.83 and 23.79 uV/us at ff_hot and 19.31 and 18.23 uV/us at ss_hot (the check's
figures), and -0.597 uV/us at tt. Cause: ngspice puts gmin, 1 pS by default, across every junction,
1 pA per volt of reverse bias: the probes read each junction current rising by 1.00 pA per volt. On
X that is 2.4 pA out through the NMOS junctions at 0.8 V and 3.5 pA in through the PMOS ones at
1.18 V (ff_hot), -1.1 pA net, a twentieth of the droop; at tt it is all of the -0.6 uV/us, 400
times what the run reads without it (1.5 nV/us) and of the other sign. Fix: the droop deck sets
gmin=1e-15, at the same cost (8670 points at ff_hot either way); with it the junction currents no
longer move with their bias, and the net current matches the slope to about 0.1 %.

**Current probes by 0 V sources stalled the run.** A first variant put a 0 V source in series
with each device terminal on X, on B and at the OTA's input: at ff_hot it stepped about 0.1 ns
from t = 0 and had reached 254 ns after 10 minutes, where the bench takes 30 s for 11 us. Cause:
the sources' branch currents, picoamperes against abstol = 1e-14, are Newton unknowns that must
converge at every point. Fix: ngspice's device probes, which add no unknowns: 26 s for the run.

**A window that reached CLK's rise bent the line.** The first post script fitted each stopped
hold up to CLK's rising crossing at VDD/2; by then the edge has coupled into OUT by up to 1.8 uV,
and the halves of the 0.4 V hold read 23.831 and 23.825 uV/us (ff_hot, an 8 us hold). Fix: the
window ends 10 ns before CLK rises; the halves then agree within 0.001 %.

**One amplifier, both ends in turn.** The deck holds 0.4 V, samples once, and holds 1.2 V, so
the warm-up to READY (4.5 us of clock edges, 48 % of the points at ff_hot) runs once: 11 us
simulated. Two amplifiers in one deck would evaluate twice the devices at every point of a
7.5 us run, and alterparam with reset would run the warm-up twice; both cost about 15 us of one
amplifier. An 8 us hold at ff_hot showed the drift straight from 1 us after CLK falls (every
1 us slope within 0.001 %), and at ss_hot OUT is within 1 nV of its line by 1 us, so 3 us holds,
a 2 us window, are kept: the figure moved by under 0.01 % against the 8 us holds.

## CI time: the schedule and the cheaper runs (findings C1, C2)

**The drawn blocks' configurations starved (review of 04e4355, finding C1).** `make check` ran
signoff/hoksa_ota.toml and signoff/hoksa_bias.toml at nice 19 beside the whole circuit's eight
workers; with four other simulations on the machine, or under a 2-core affinity, their settle and
startup runs at tt had not ended after 30 minutes (about a minute each on an idle core), and both
ended SIGNOFF FAIL. Cause: a lower priority gives a run no share at all while anything else is
runnable. Fix: no configuration runs at a lower priority. `make check` runs the drawn blocks'
configurations side by side with `signoff run -j` shares that add up to the cores that nproc reads
from the process's affinity (one after another with all of them if there are more configurations
than cores), then the whole circuit's with all of them; never more runs than cores.

**CPU time over the budget (finding C2).** A clean-clone run of 04e4355 under a 6-core affinity,
with other simulations beside it (`signoff run signoff/hoksa.toml`, run folders read by
.ci/bench_time.py): the psrr bench's four runs of two 51.1 us transients each took 11 to 14
minutes a run, past the 10 minutes that a run may take, and with psrr_known (also two
transients) about a third of the whole circuit's core-minutes; the offset bench's 94 runs (30
seeds at tt, ss_hot and ff_hot, and the four corners) about a quarter; then the gain bench's 34,
startup, the model bench and its two faults, and settle. The cuts, each shown at one corner, old
figure against new (`signoff sim` of the changed deck; the old figures from that run of 04e4355):

1. *One psrr transient a corner.* The psrr bench ran each corner with its tones and again
   without, and fitted the difference of the held samples. With VDD, VCM and VIN constant the
   held samples are flat: the run without tones holds 0.70, 0.71, 3.00 and 1.46 nV of 10 kHz and
   2.15, 0.04, 0.12 and 0.99 nV of 730 kHz (tt, ss_cold, ss_hot, ff_hot), by the same 40-sample
   fit. So the bench now makes the run with tones alone and fits the tones and a constant to its
   held samples. From the same run folders, old (difference) against new (one run): tt 66.0126
   and 30.6112 dB against 66.0131 and 30.6112 dB; ss_cold 67.1179 and 31.4443 against 67.1177
   and 31.4443; ss_hot 67.1597 and 31.7833 against 67.1587 and 31.7833; ff_hot 64.7888 and
   29.3801 against 64.7878 and 29.3801 dB. The run without tones stands as its own bench,
   psrr_floor, at tt, whose rows bound its content at both tones (psrr_known_floor at 6 uV, new
   psrr_known_floor_730k at 63 uV, a tenth of the 30 dB tone); psrr_known keeps its one run with
   the VIN tone. Every run is now one 51.1 us transient.
2. *Offset deck: warm-up 0.85 us shorter and reltol 1e-4.* RST_N rises at 0.05 us and EN at
   0.1 us, 50 ns before a rising CLK edge, so that RUN rises 2.05 us after EN, the least that the
   sequencer gives the bias (start-up 1.0 to 1.3 us), and READY at 3.65 us in place of 4.5 us;
   the run ends at 5.25 us in place of 6.1 us. The offset rows read millivolts, so the deck runs
   at reltol 1e-4 where the decks that read microvolts keep 1e-5. All 30 seeds at tt (`signoff
   sim ... offset --corner tt`): every seed's offset within 0.43 uV of the old deck's, sigma
   1.48088 against 1.48087 mV, 126 against 200 thousand time points; the warm-up alone moved
   no seed by more than 0.017 uV (6108 against 6673 points a seed).
3. *Gain deck: the same warm-up and reltol 1e-4.* At tt the 30 seeds read every gain error
   within 0.00014 % of the old deck's (1.1 uV over the 0.8 V span), the worst 0.09307 against
   0.09310 %, the nominal 0.03044 against 0.03043 %, 209 against 330 thousand time points; the
   warm-up alone read 0.030426 against 0.030432 % (10423 against 10990 points).
4. *Settle deck: the same warm-up.* ss_hot, where settling binds: 314.144 and 306.379 ns
   against 314.153 and 306.386 ns, 6690 against 7255 points on the rise. The model bench runs
   this deck too, and so does signoff/hoksa_ota.toml.
5. *Startup after a 2 us supply ramp, in place of 10 us.* Every later time is 8 us earlier (RST_N
   at 4.25 us, EN at 7.25 us, the disabled window 3 to 7 us); the run ends at 10.6 us in place of
   18.6 us. tt: bias_us 1.1260 against 1.1255 us, one step of its 0.5 ns grid; the OTA's settled
   pin current 56.9131 uA and the disabled supply current 5.1678 uA as before; IBIAS while
   disabled 4.0369 to 4.1430 mV against 4.0376 to 4.1432 mV; 14120 against 23488 points. The
   bench runs in the whole circuit's configuration and in signoff/hoksa_bias.toml.
6. *Faults.* Each is already aimed at its shortest bench but two: model_linear_settling is a slip
   of the model, which only the model bench's row can catch, and ota_tail_half_width is the
   circuit fault that must move a figure of the model (the specification's planted faults), so
   both stay on the model bench, whose settle deck is the one shortened in 4. Each model fault
   runs the model bench's four corners one after another, 174 and 175 s each in the 8-core CI run
   of cb4599f: the longest part of the faults' wall time.

The supply bench was tried at the held-sample decks' tolerances with a 2 ns largest step (tt:
54 s against 71 s): it read 67.776 against 67.858 uA, a move larger than a rerun's noise, so it
stays as it was.

**Result (`.ci/run` on clean clones with an empty HOME, nothing else simulating).** Commit
cb4599f on 8 cores: green, 22 min 9 s, 124.9 core-minutes of CPU (user and system of every
child), against 197 in the review's run of 04e4355 under a 2-core affinity; the whole circuit's spec 867 s, its faults 336 s. Every row,
corner, seed and fault of the run of 04e4355 ran again with the same verdicts (SIGNOFF OPEN for
the whole circuit, ota_gain_ends alone failing, as pending; SIGNOFF PASS for both drawn blocks;
all eight faults of the whole circuit and the OTA's layout fault caught), beside the new rows of
the aperture, droop, psrr_floor and clear-pulse sweep. The sweep added about 5 core-minutes (the
seq_pulse bench 8.0 against 3.4 core-minutes). The summed run times by bench stand in that run's
log (.ci/bench_time.py): offset 22.9, psrr 19.6, gain 13.5, the two model-bench faults 9.8 and
9.7, seq_pulse 8.0, model 7.0, psrr_known and psrr_floor 4.2 each, startup 4.2 (and 3.2 in
signoff/hoksa_bias.toml); the longest run is a psrr corner, 307 s.
At the corners that the changes were not shown at, the CI run of cb4599f against the run of
04e4355: the nominal offset moved by at most 0.72 uV (ff_hot, 0.08627 to 0.08699 mV), the gain
error by at most 0.00004 % (ff_hot), the start-up by at most 1 ns (ss_hot and ff_hot, two steps of
its grid), settling by at most 0.009 ns (ss_hot), the psrr rows by at most 0.001 dB.
Commit 957ce33 (cb4599f with design notes, deck comments and the datasheet generator's wording) under `taskset -c 0,1`: green, 63 min
15 s, 125.0 core-minutes; the whole circuit's spec 3131 s and its faults 409 s, the drawn blocks'
configurations one core each before them. Within the budget of 30 minutes on 8 cores, 100 on 2
and 180 core-minutes, with about 55 core-minutes left for the gain-4 rows.

## Datasheet at the gains (doc/datasheet.py, doc/plots.py)

The generator names the gain beside every figure: the Results' gain column reads the gain from each
run's deck (the last `.param gain=` that signoff wrote, which must agree with its first) and refuses a
line whose deck applies another gain than values.csv's where column names, a gain-4 line of a row
with no `at` gain, or a gain-1 line of a row at gain 4; a row run at two gains gets a line for each.
The gain table counts C_S's units a group in cells/hoksa_sc.spice and refuses a count that is not
G times C_F's; beta is the model bench's where it prints one at that gain, else the plan's, marked.
doc/held_error_gains.png reads the gain bench's held samples with post_gain.py's own reader and the
options of its post line, and refuses a run whose function or gain error, so recomputed, is not its
post.log's.

**A refusal in the held error at the gains came out as a traceback.** A gain-bench folder without
function_mv in its post.log (the CI run of cb4599f, before the gains) raised the generator's own
error inside doc/plots.py, and nothing caught it. Cause: run as a script, the generator is module
`__main__`, so plots.py's `from datasheet import ...` loads a second copy of it whose error class is
another class. Fix: plots.py turns those errors into its own PlotError, which the generator catches
(a message and exit 1). A draft from that run takes `--allow-missing gain`: its top has no GAIN pins
and its decks no gain parameter, so the plot's gain 4 reads "not in this run" and only the gain
error is checked against the held samples (its gain bench printed no function_mv).

## Mode changes (benches/modes.sp, benches/post_modes.py)

The GAIN pins come from a register that CLK does not clock, so a change can land anywhere in a
cycle. The sequencer takes the code through two flops on CLK's rising edge and lowers READY at the
second edge, the synchronising edge; its gain flops load the new selects at the third edge, and the
clock generator's latches pass them to the groups' phases, the ties and the load switches only
while P1 is high. READY returns with the second hold phase at the new gain. Code 11 keeps the last
valid gain and holds READY low while it stands.

**The bench.** benches/modes.sp runs the whole circuit from reset with the gain deck's warm-up
(READY with hold 3) and drives GAIN1 GAIN0 through 100 ohm with 2 ns edges, each change at least
0.2 us from a CLK edge: 00 to 01 (gain 1 to 2) in mid-hold at 3.93 us, 01 to 00 in mid-sample at
8.37 us, 00 to 10 (1 to 4) in mid-hold at 13.91 us, 10 to 11 in mid-sample at 18.42 us, and 11
back to 10 in mid-hold at 20.88 us. VIN is VCM + 0.1 V or VCM - 0.1 V and steps 0.2 us into the
hold after each synchronising edge, so that gains 1, 2 and 4 hold 0.9, 1.0 and 1.2 V or 0.7, 0.6
and 0.4 V and the first sample after a change differs from the last one before it in VIN as well
as in gain. The ADC is precharged to the opposite full scale in every sample phase. Each gain gives
three ready samples, and the run is 24.25 us.

The post script (measure.mode_changes) reads READY at HOLD's fall, when the ADC converts, and the
gain applied from the latched selects GB and GC at the hold's start and again at HOLD's fall, so a
ready sample whose selects move inside its hold counts as a wrong gain. It finds each code change on
the pins and takes the second rising CLK edge after it as its synchronising edge; a change within
5 ns of an edge is refused, since the flops can then take it at either edge. The settled value of
the last ready sample before a change is the ready sample before it at the same gain and VIN. The
alternative, VCM + G (VIN - VCM) plus an offset measured in the steady part, was not used because
the gain error at gain 4 alone puts the full-scale samples 0.14 to 0.43 mV off the ideal line at
ff_hot, the size of the 0.4 mV bound. The first ready sample after a change is judged against
VCM + G (VIN - VCM) and the function row's 2 mV. tests/test_measure.py checks the measure on
synthetic runs with known answers, worst values in both orders, an early READY, a mixed hold, READY
while 11 stands, a change at a clock edge and missing or garbled columns.

**Figures** (`signoff sim signoff/hoksa.toml modes --corner C --samples 0`, the deck of commit
3c8071e, OTA and bias extracted, the rest schematic; CPU time of the ngspice run with the machine
under a load of 10 to 15 on 8 cores):

| figure | limit | ss_cold | ff_hot |
|---|---|---|---|
| before_change_mv | <= 0.4 | 5.8e-6 | 1.6e-4 |
| wrong_gain_samples | 0 | 0 | 0 |
| after_change_mv | <= 2 | 0.2457 | 0.4275 |
| invalid_ready_samples | 0 | 0 | 0 |
| invalid_kept_mv | <= 2 | 0.2457 | 0.4275 |
| ready_holdoff_cycles | none | 2 | 2 |
| time points, CPU | | 30139, 308 s | 28110, 288 s |

What the runs show, from their modes.dat:

- The last ready sample before a change equals the one before it to nanovolts (ss_cold) and a
  fraction of a microvolt (ff_hot). At the synchronising edge only READY moves, and the array takes
  the new selects a whole cycle later, so the race of finding G3 (a select that moves while HOLD
  and P2 are still high) cannot reach a sample marked ready.
- READY falls 0.64 to 0.71 ns after HOLD at ss_cold and 0.24 to 0.29 ns after it at ff_hot at each
  synchronising edge, so the hold that ends there is marked ready. An ADC that captures READY on
  HOLD's fall may take that one sample as ready or not; either is right, since it holds the old
  gain, settled.
- GB and GC change 18.3 ns (ss_cold) and 7.1 ns (ff_hot) after the rising edge that loads them,
  once P1 has risen and the latches are open, some 480 ns before P1E falls.
- The first hold at the new gain, which READY leaves unmarked, already holds the settled value of
  the new gain within 6 uV at ss_cold (2 to 1, with the 2 pF load switched back and group B's
  plate tied back to X through its small tie; 4 uV at 1 to 2, 1 uV at 1 to 4) and within 0.4 uV
  at ff_hot. The load's stale charge and the plate's leave microvolts for one hold, and the
  hold-off's second hold is margin.
- While 11 stands (two holds) the samples hold gain 4 as before it: invalid_kept_mv is the gain-4
  samples' own distance from the ideal line, the 0.4 V sample's 0.43 mV at ff_hot. The change back
  to 10 restores READY with the second hold after its synchronising edge, so READY stays low for
  three hold phases in all.

**A run took 5 minutes, over the 4 minute aim.** The first deck alternated VIN every hold, gave
gain 1 five ready samples and ran 31.25 us with the other decks' 2 ns largest step: 43245 and
45478 points, 301 and 325 s at ff_hot and ss_cold with the machine's load near 4. Cause: three
quarters of the points lie in the 25 ns after each CLK edge, about 420 an edge, where the
sequencer's and the clock generator's gates switch at reltol 1e-5, so the cost goes with the number
of cycles. An alternating VIN also needs four ready samples a gain, since the sample two holds back
is the only one at the same VIN that is not the first after the change. Fix: VIN constant within a
gain and stepped at each change (three ready samples a gain, 24 cycles in place of 31) and a 4 ns
largest step. At ss_cold on the 28.25 us schedule between the two, the 4 ns step read
after_change_mv 0.24429 against 0.24439 mV, invalid_kept_mv 0.24430 against 0.24438 mV and
before_change_mv 6.6 against 7.2 nV, with 35243 points against 41299 and 305 s of CPU against
345 s in runs side by side. The final deck has 30139 and 28110 points (ss_cold, ff_hot). At the 7
ms a point of the first runs that would be about 3.6 and 3.3 minutes, an estimate: under the load of
the runs in the table above they took 5.1 and 4.8 minutes. The rows run the bench at both corners
in CI, two runs.

**signoff read before_change_mv at ff_hot as unmeasured.** It printed "not measured: ... seems not
to be printed in mV" for 1.4e-4 mV against 0.4 mV. Cause: the figure is truly a tenth of a
microvolt, since the sample repeats the settle of the one before it. Fix: the bench lists it in
as_printed, with the reason beside it.

**A ready sample while 11 stood was taken as the change's first sample after it.** The measure's
first version looked for the first ready sample after every change, 11 included, and the test with
READY back during 11 then stopped on the return to 10 with no settled sample. Fix: a change into 11
takes no sample after it; ready samples from its synchronising edge to that of the change out of
it count in invalid_ready_samples, and the held samples there are judged against the gain kept.

**Gains 2 and 4 at every corner (make modes, doc/modes.md).** `make modes JOBS=3` on commit
fd9a22f ran the 80 runs (ten benches, four corners, two gains, one `signoff sim ... --at gain=G
--samples 0` each, three at once) in 64.5 minutes of wall time under a machine load of 10 to 15,
189 run-minutes in all, half of them the eight psrr runs (10 to 12 minutes each). The noise and
stability runs were made again on fe47745 after the slice fix above (16 runs, 3 minutes), and
doc/modes.md was written from the logs of all 80 by `benches/modes_table.py --collect`, which names
both commits. What it records:

- met at both gains and every corner: function (0.17 to 0.43 mV), gain error (0.040 to 0.118 %,
  the largest at gain 4, ss_hot), settling (at most 342 ns at gain 2 and 386 ns at gain 4, both at
  ss_hot), supply rejection at 10 kHz (61.8 to 67.5 dB), the offset without mismatch referred to
  the input (under 0.07 mV), the supply current at tt (68.3 and 68.6 uA; 79.6 uA at ff_hot, gain
  4, where no limit applies) and both phase margins (at least 79.5 and 59.3 deg);
- missed: noise at the output at 125 C, 346.8 and 433.9 uV at gain 2, 544.8 and 688.2 uV at gain
  4 (ss_hot, ff_hot), as the architecture expects within 80 uA and 450 ns; referred to the input
  they are 173 to 217 uV and 136 to 172 uV. The 730 kHz stretch reads 26.1 to 28.0 dB at gain 2
  and 29.5 dB at gain 4, ff_hot;
- not run: the droop bench at ss_cold at both gains, whose operating point fails ("timestep too
  small" at t = 0); gain 1 fails the same way at ss_cold, so it came with the array, not with the
  gain. The droop rows run at ss_hot and ff_hot only, so CI does not meet it, and its cause is not
  established here. The offset sigma over 30 seeds is not run by this target (--samples 0).

## doc/modes.md and the final group switches

doc/modes.md is the run of `make modes` at fd9a22f (its noise and stability benches at fe47745),
80 of 80 runs, as its header says. The switch network changed after it: groups B and C's S1 and
group C's S2 halved, and the groups' S2 made NMOS-only (C_X and the supply coupling above), so its
gain-2 and gain-4 figures are those of the earlier sizes; the gain-4 rows in CI run the final
circuit at their binding corners. A run of `make modes` at ac1a6a0 was started beside CI and
stopped after 2 of 80 runs, for the machine's time; the table is to be made again on the final
commit outside CI.

## The gain-path fault

A first planted fault drove group C's S2 from the sample phase (PC1 in place of PC2). It broke the
gain-4 staircase, but the gain post then refused the run: with S1 and S2 of group C both on in the
sample phase, VIN at the pin sagged toward VCM (0.7284, 0.7638, 0.8, 0.837 V at tt), its levels
stepped the output by less than the 0.15 V the post asks for, and a refused run is no value, so
signoff saw no row go from pass to fail (first CI run of the gains, e210a03). The fault now is the
other case of the plan: the clock generator's SELC tied to VSS in the top, so the gain-4 code uses
group B alone and the staircase holds VCM + 2 (VIN - VCM), caught by gain4_function.

## CI time at the gains

The gains cost CI in three ways. The sequencer's netlist grew from 186 to 441 transistors (six
more flops: two synchronisers of two and the applied-gain register), the clock generator gained
the select latches and the groups' gates, and the switch network eleven switches: the settle deck
at ss_hot went from 2366 to 4195 circuit equations with the same 8093 time points and 25933
iterations, and from 41 to 75 s of analysis on the same loaded machine (ngspice's rusage, the
deck of the CI run of cb4599f against the new one). Every whole-circuit run costs about 1.8 times
what it did. The gain-4 rows add a gain deck at every corner, settling at ss_hot, noise and supply
rejection at ff_hot, the phase margins, the model at ss_hot and the modes bench at ss_cold and
ff_hot; the planted fault gain4_select_b_only runs the gain deck at gain 4 at every corner.

Cuts, each shown at one corner, old figure against new:

- **Largest step 5 ns in the held-sample decks** (gain, offset, transfer, settle, aperture, droop,
  psrr, psrr_known, psrr_floor; 2 ns before). The 2 ns cap bound most of the time: the gain deck
  at tt took 6881 time points with it and 4614 without (wrdata rows). Figures: gain at tt
  0.031083 % against 0.031081 % (gain 1) and 0.066545 % against 0.066487 % (gain 4), the held
  error 0.15545 against 0.15541 mV; transfer at tt 0.155644 against 0.155632 mV; the offset
  without mismatch at tt 0.043965 against 0.044005 mV; settling at ss_hot 333.76 and 320.27 ns
  against 332.91 and 319.31 ns at gain 1, 386.76 and 381.39 against 385.89 and 380.44 ns at
  gain 4 (the band's last crossing moves by under 1 ns); the aperture delay at tt -5.2232 against
  -5.2229 ns; the droop at ss_hot 108.1906 against 108.1908 uV/us and its longest hold 4.138
  against 4.141 us. The known answer of the supply-rejection measure reads 50.0013 dB with 5 ns
  (50 dB by construction), the floors 0.0060 and 0.0013 uV against bounds of 6 and 63 uV (psrr_known,
  psrr_floor at tt; 0.0007 and 0.0021 uV with 2 ns in the CI run of cb4599f, before the gains).
- **Largest step 5 ns in the supply and start-up decks.** The supply deck gave no largest step,
  so ngspice took its 0.5 ns print step as one: 144 s at tt in the first run of the gains against
  32 s with 5 ns, 68.0176 against 68.017 uA. The start-up deck's 1 ns: 141 against 131 s, the
  start-up time 1.127 us both, the disabled pin 4.0584 mV both.
- **The model faults aimed at single-corner rows.** model_linear_settling and ota_tail_half_width
  ran the model bench at four corners each; model_ss_cold and model_slew_ss_cold hold the model
  rows again at ss_cold alone, where the linear model misses by most (19.7 % against 14.1 % at
  tt, recomputed from the model's records) and the slew time is longest (93 ns against 69 ns at
  ff_hot, doubled by the fault past 150 ns), so each fault runs one model bench.

Tried and not taken: ngspice's device bypass (`bypass=1`) cut the settle deck's analysis by about
30 %, but moved the held samples by up to 50 uV (gain at tt: segment 2 read 1.0000 against 0.99975,
the held error 0.116 against 0.155 mV) and raised the supply-rejection floor from 0.0007 to 0.052
uV (psrr_floor, tt), and the known answer from 50.002 to 50.042 dB.

First whole run of the gains (clean clone of e210a03, empty HOME, nothing else simulating):
263.4 core-minutes (user and system of every child), 42 min 19 s on 8 cores, against 124.9
core-minutes and 22 min 9 s for the CI run of cb4599f before the gains. The largest shares, summed
over run folders: the offset bench's 94 runs 48.4 core-minutes (23 s a run before, 31 now), the
psrr bench's five runs 41.9 (the longest 544 s), seq_pulse's four 32.4 (502 s at the slowest
corner, 132 before: six sequencers of 441 transistors with their clock generators), the gain
bench's 38 runs 29.5, psrr_known and psrr_floor 10.9 and 10.1, the modes bench's two 10.0, the
drawn blocks' settle and startup 9.3 and 11.1; its model bench failed on a port list in 1 s a
corner, so its two model faults ran nothing. The run of 30cc2b9, with the model bench mended and
the supply and start-up decks cut: 290.1 core-minutes and 44 min 38 s on 8 cores (offset 49.5,
psrr 45.3, seq_pulse 33.3, gain 32.4, model 13.6, psrr_known 11.4, psrr_floor 10.9, modes 10.0
core-minutes), SIGNOFF OPEN with every other row met and all ten planted faults caught. The rest of
the excess is the circuit's size, and every row, corner, seed and fault is still run. So the
budget of 180 core-minutes and 30 minutes on 8 cores is missed, and on 2 cores one run would need
about 145 minutes against 100 (not run): it stands in signoff/pending (ci_budget). What would
bring it in without dropping a row: a sequencer netlist lighter to simulate (the six flops of the
GAIN pins are 40 % of its transistors), or the mismatch rows beyond the specification's (offset at
125 C, 60 runs; the gain over mismatch, 30 runs) moved to a make target with recorded results.
