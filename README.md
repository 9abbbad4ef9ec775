# HOKSA: switched-capacitor sample-and-hold amplifier, SKY130 1.8 V

HOKSA samples a 0.4 to 1.2 V rail or current-sense voltage of a power-management chip at
1 MHz and holds it for a 10-bit SAR ADC: it drives the ADC's 0.5 pF sampling capacitor and
settles a full-scale step to 0.4 mV (half an LSB of 0.8 V) within 450 ns of the hold phase's
start, from 1.62 to 1.98 V and -40 to 125 C, with a buck converter on its supply. It is built
from SKY130 1.8 V devices at transistor level: a symmetrical cascode OTA with mirror current
gain, sized by Enz's large-signal sinh settling form, closed around a bottom-plate-sampled
capacitor network of MIM capacitors and low-threshold transmission gates.

Two GAIN pins set its gain: 1 (GAIN1 GAIN0 = 00, the default and the specification's
amplifier), 2 (01) or 4 (10), for current-sense inputs that use half or a quarter of the range,
always with the same 0.4 to 1.2 V output for the ADC: OUT = VCM + G (VIN - VCM), so VIN spans
0.6 to 1.0 V at gain 2 and 0.7 to 0.9 V at gain 4. Gain 1 keeps every row of the specification
at every corner; gain 4 runs in CI at the corners that bind it, and gains 2 and 4 at every
corner in `make modes` (doc/modes.md). The noise row, 300 uV at the output, is out of reach at
gains 2 and 4 within the supply and settling rows, and stands unmet with its figures
(signoff/pending).

The whole circuit runs on transistors at every corner, its start-up sequencer included as the
kit's standard cells from the OpenROAD flow's netlist. Its core, the OTA and its bias, is drawn
by a gdstk script a block, checked in Magic and netgen, and simulated extracted in every run of
the whole circuit; the switch network and the clock generator are schematics with estimated
wire loads. A Python model of the amplifier, fed at each corner by block simulations, predicts
its settling within 15 % of the transistors and gives the records too long for CI (the
transfer over the ADC's 1024 codes). doc/datasheet.md is the datasheet, generated from the
sign-off run that it names.

## Block diagram

```
   IBIAS 5 uA                                CLK 1 MHz  EN  RST_N  GAIN0 GAIN1
      |                                          |      |     |      |    |
      |                                   +------v------v-----v------v----v--+
      |                                   | hoksa_seq (kit cells)            |--> READY
      |                   BIAS_EN         | BIAS_EN at once, RUN at the 3rd  |
      |      +----------------------------| CLK rise; GAIN synchronised,     |
 +----v------v+ NBIAS NCAS PCAS           | applied as SELB SELC             |
 | hoksa_bias |------------------+        +-------------+----------+---------+
 +------------+                  |                      | RUN      | SELB SELC
                                 |       +--------------v----------v---------+
                                 v       | hoksa_clkgen: P1E P1 P2 + inverses|--> HOLD HOLDB
                            +---------+  | selects latched while P1 is high, |    (ADC switch)
 VCM 0.8 V ---------------->| + ota   |  | groups B and C's gated phases     |
                            |         |  +-----------------------------------+
        S1 (P1)   C_S A 1pF |         |--+-- OUT --> ADC 0.5 pF
 VIN --/TG/--- B ---||-- X->| -       |  |        C_L 2 pF hardwired, 1.5 pF switched on at
        S2 (P2)  |          +---------+  |        gains 1 and 2, 2 pF at gain 1
 VCM --/TG/------+       X --||--------- +        C_F 1 pF, top plates on X
        S1, S2 of B (1 pF, gains 2, 4)   |        S3 (P1E): unity-gain reset
        and C (2 pF, gain 4) on their    |
        own plates; an unused plate tied to X      hoksa_sc
```

Sample (CLK high): S1 and S3 closed, the OTA in unity gain, C_S (the groups that the gain uses) charged to VCM + Vos - VIN.
P1E falls first and opens S3: that instant samples VIN, and S3's charge lands on X at a fixed
voltage. Hold (CLK low): S2 puts B at VCM, and C_S's charge moves to C_F:
OUT = VCM + Vos + (C_S/C_F)(VIN - VCM), VIN with gain C_S/C_F = 1, 2 or 4 around VCM. HOLD rises
after P2 and falls at least 1 ns before P2 falls, so the ADC has sampled before S2 opens.
The held sample is VIN at the pin a few to tens of nanoseconds before CLK's fall (the aperture
delay: the input network's lag outweighs the clock generator's delay), and with CLK stopped low
the held output drifts with the leakage of S3's junctions on X; READY does not time the hold.
doc/datasheet.md gives both at their corners, with the longest hold within 0.4 mV, and what an
EN or RST_N pulse under the 4 ns minimum can do.

| cell | file | what it is |
|---|---|---|
| hoksa | cells/hoksa.spice | top level (VDD VSS VIN VCM IBIAS CLK EN RST_N GAIN0 GAIN1 OUT HOLD HOLDB READY) |
| hoksa_ota | cells/hoksa_ota.spice | symmetrical cascode OTA, NMOS pair 44/0.7, 10 uA a side, 1:2 PMOS mirrors (current gain B = 2) and a 1:1 NMOS mirror at 20 uA, every mirror output cascoded; drawn (layout/hoksa_ota.py) |
| hoksa_bias | cells/hoksa_bias.spice | NBIAS from the 5 uA bench current, PCAS and NCAS from self-cascodes that track temperature, EN low steers IBIAS to VSS; drawn (layout/hoksa_bias.py) |
| hoksa_sc | cells/hoksa_sc.spice | C_F = 4 x 250 fF MIM units; C_S in groups A (4 units), B (4) and C (8), each with its own S1 and S2, an unused group's plate tied to X by a static switch; C_L 2 pF hardwired and 3.5 pF behind two low-threshold transmission gates (sizing/size_gain.py); S1 S2 S3 of low-threshold devices, S3 dummies |
| hoksa_clkgen | cells/hoksa_clkgen.spice | cross-coupled NOR non-overlap generator with long-channel delays, P1E lead, HOLD = P2 and not CLK; the gain selects latched while P1 is high and the groups' phases gated from their parents' own nodes, each inside its parent (finding G3) |
| hoksa_seq | rtl/hoksa_seq.sv; cells/hoksa_seq.spice | start-up sequencer: BIAS_EN = EN and RST_N; RUN at the third rising CLK edge after it (at least 2 us, against the 2 us start-up limit; the third or fourth for a release within 0.5 ns of an edge); READY with the second hold phase after RUN, cleared with RUN and gated by EN and RST_N, so that it falls ahead of HOLD and, after an EN or RST_N pulse of the 4 ns minimum, never outlives RUN; EN or RST_N low for at least 4 ns clears all three at once, with or without a clock, and a shorter pulse can clear RUN alone and let READY rise again for a fraction of a nanosecond (doc/datasheet.md, Clear pulses under the minimum). GAIN1 GAIN0 (00 gain 1, 01 gain 2, 10 gain 4, 11 invalid) pass two synchronising flops on CLK and apply at a rising edge when valid, code 11 keeping the last gain; SELB (gains 2 and 4) and SELC (gain 4) decode from the applied code, and READY is low from a change until the second hold phase after it applies. In every run it is the flow's final netlist of sky130_fd_sc_hd cells with the flow's wire capacitance, typed out as transistors by flow/seq_spice.py (not extracted) |

## Drawn blocks

The OTA and its bias are drawn by one short gdstk script each, which writes build/gds/CELL.gds
(`make layout`) and build/layout/CELL_fingers.spice, the block a finger an instance with each
finger's drawn distances to its diffusion's edges (sa, sb). The kit's models carry the stress that
those distances set, and signoff's extraction writes none of them, so the benches stress
(the OTA's mirror gain) and bias (the tail current, PCAS and NCAS) run the finger netlists at every
corner in its place. `signoff run signoff/hoksa_ota.toml` and `signoff/hoksa_bias.toml` check each
layout against its schematic (KLayout's deck and Magic's full rules for DRC, Magic and netgen for
LVS), extract it with its wiring capacitance, and hold the block's own rows on the extracted
netlist: settling for the OTA, start-up for the bias. signoff/hoksa.toml gives both layouts too,
so every run of the whole circuit simulates them extracted.

| block | script | matching |
|---|---|---|
| hoksa_ota | layout/hoksa_ota.py | input pair ABBA BAAB with dummies at its ends and at the break, INN and INP drawn as mirror images; each PMOS mirror B B, A A, B B of 12/1 units, a pair to an island between end dummies, so every unit sees the same diffusion-edge distances, the 1:2 ratio is set by unit count and both centroids sit on the row's centre; output cascodes on two islands like the diode cascode's; NMOS mirror in two cross-coupled rows ABBAAB over BAABBA; p-tap ring and bar around the NMOS devices, n-well with an n-tap ring around the PMOS devices; the inner nets tail, d1, d2, d5 and s5 to s8 labelled for the benches |
| hoksa_bias | layout/hoksa_bias.py | NMOS mirror of 2.5/1 units A B A; every matched unit between two 1 um dummies a side, its gate edges 2.97 um from the diffusion's ends, next to the kit's 3 um stress reference, so the finger netlist reads the tail within 0.005 % of the extracted view (bias bench, CI run of 641320b); PMOS self-cascodes' upper units P Q, the 4/4 pair, Q P; low-threshold input switch; tap rings; two 22 um MIM squares on NBIAS |

![OTA layout](doc/hoksa_ota_layout.png) ![bias layout](doc/hoksa_bias_layout.png)

## Model

model/hoksa_model.py writes the amplifier as its equations, at gain 1, 2 or 4: the held error,
1/beta times the OTA's input, the integral of dv/A(v) from VCM to OUT over the measured gains
(1/(beta A) where A is flat), judged by the gain bench's endpoint and segment slopes; settling of
a full-scale output step by Enz's sinh form, t = tau ln[sinh(B)/sinh(B eps)] with
B = beta dV_eff Gm / I_slew, beside Boser's slew-then-linear form, with R_B C_S (each capacitor
group's plate through its own S2 and the shared VCM source) and the mirror pole as second-order
terms over the linear part and the clock generator's delay, so that it is timed from CLK's
falling edge as the settle bench is;
the offset from the pair's and mirrors' V_T sigma and gm ratios; the noise from the OTA's
measured noise factor and the sampled kT/C terms, each group's S1 and S2 apart and the load
switch's own term. The command bench `model` (benches/model.py)
measures its parameters on the blocks at each corner and at the gain that its row sets (Gm,
I_slew, the open-loop gain, C_S, C_X with the unused groups tied to X, C_out with the load that
the gain switches in, the mirror pole, each group's S2 and the clock delay), runs the settle deck
on the transistors at that gain, and prints the row model.settle_error_pct with the model's gain
error, offset and noise beside them: row `model` at gain 1 at every corner, row `model_gain_4` at
gain 4 at ss_hot.
`make linearity` takes those parameters to the transfer over the ADC's 1024 codes at each gain
(doc/linearity.md, the model alone; a gain and corner without a run stands as not run).
tests/test_model.py checks the forms against cases worked
by hand (two unequal whole edges, the held error, the noise terms at gains 1 and 4 and the load
switch's at gain 2, beta, C_out and R_B C_S at gains 2 and 4, the mirror-pole measure) and Enz's
worked example, and that bad corner data, or a record of another corner or gain, is
refused; `make model-slips` shows which test catches each slip of the model's review.

## Sequencer and flow

rtl/hoksa_seq.sv is the start-up sequencer (finding L5 of the review) and the gain select:
every flop clears asynchronously while EN or RST_N is low. tb/run.sh (bench `logic`) runs a
fixed-seed random bench with clock stops and GAIN changes against a reference model, and a reset
test that counts unknown outputs, in Icarus, on the RTL and on the flow's cells. flow/run.sh (bench `flow`) takes it
through the stock OpenROAD flow on sky130hd with the slow and fast corners and a 5 % derate,
prints the violations and both slacks, and checks that the committed cells/hoksa_seq.spice is
the netlist it has just built, typed out by flow/seq_spice.py. benches/seq.sp runs those cells'
transistors at every corner.

## Results

<!-- RESULTS BEGIN -->

Figures from the signoff run on a clean clone of commit 30cc2b9, 2026-12-26 (signoff/hoksa.toml SIGNOFF OPEN, signoff/hoksa_ota.toml SIGNOFF PASS, signoff/hoksa_bias.toml SIGNOFF PASS). Generated by `make datasheet` (doc/datasheet.py) from that run, as doc/datasheet.md is; the view column says whether a figure was simulated on the schematic, with the drawn blocks extracted from their layouts (capacitance only), or comes from the model, the RTL or the flow.

### hoksa (`signoff/hoksa.toml`, verdict SIGNOFF OPEN)

| row | gain | limit | unit | tt | ss_cold | ss_hot | ff_hot | status | view |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | 1 | <= 2 | mV | 0.1556 | - | - | - | met | hoksa_bias and hoksa_ota extracted |
| function | 1 | <= 2 | mV | 0.1556 | 0.1264 | 0.1992 | 0.2892 | met | hoksa_bias and hoksa_ota extracted |
| settle_rise | 1 | <= 450 | ns | 254.3 | 271.3 | 332.9 | 254.2 | met | hoksa_bias and hoksa_ota extracted |
| settle_fall | 1 | <= 450 | ns | 240 | 251.2 | 319.3 | 245 | met | hoksa_bias and hoksa_ota extracted |
| settle_rise_300 (stretch) | 1 | <= 300 | ns | 254.3 | 271.3 | **332.9** | 254.2 | missed (stretch) | hoksa_bias and hoksa_ota extracted |
| settle_fall_300 (stretch) | 1 | <= 300 | ns | 240 | 251.2 | **319.3** | 245 | missed (stretch) | hoksa_bias and hoksa_ota extracted |
| gain_error | 1 | <= 0.15 | % | 0.03108 | 0.02973 | 0.04941 | 0.04906 | met | hoksa_bias and hoksa_ota extracted |
| psrr_10k | 1 | >= 50 | dB | 64.95 | 65.89 | 66.11 | 63.8 | met | hoksa_bias and hoksa_ota extracted |
| psrr_730k (stretch) | 1 | >= 30 | dB | **29.38** | 30.25 | 30.54 | **28.21** | missed (stretch) | hoksa_bias and hoksa_ota extracted |
| noise | 1 | <= 300 | uV rms | - | - | 235.9 | 284.8 | met | hoksa_bias and hoksa_ota extracted |
| offset | 1 | <= 3 | mV | 1.936 (sigma of 30) | - | - | - | met | hoksa_bias and hoksa_ota extracted |
| supply | 1 | <= 80 | uA | 68.02 | - | - | - | met | hoksa_bias and hoksa_ota extracted |
| stability_hold | 1 | >= 60 | deg | 79.49 | 82.43 | 81.94 | 79.09 | met | hoksa_bias and hoksa_ota extracted |
| stability_sample | 1 | >= 45 | deg | 63.57 | 63.99 | 63.46 | 64.11 | met | hoksa_bias and hoksa_ota extracted |
| startup | - | <= 2 | us | 1.127 | 1.323 | 1.149 | 1.002 | met | hoksa_bias and hoksa_ota extracted |
| model | 1 | <= 15 | % | 3.496 | 5.843 | 3.748 | 3.527 | met | model; transistors: hoksa_bias and hoksa_ota extracted |
| logic | - | <= 0 |  | 0 | - | - | - | met | RTL (Icarus) |
| logic_reset | - | <= 0 |  | 0 | - | - | - | met | RTL (Icarus) |
| flow_violations | - | <= 0 |  | 0 | - | - | - | met | flow |
| flow_setup | - | >= 0 | ns | 1.706 | - | - | - | met | flow |
| flow_hold | - | >= 0 | ns | 0.163 | - | - | - | met | flow |
| psrr_known_answer | 1 | >= 49.5 and <= 50.5 | dB | 50 | - | - | - | met | hoksa_bias and hoksa_ota extracted |
| psrr_known_floor | 1 | <= 6 | uV | 0.006043 | - | - | - | met | hoksa_bias and hoksa_ota extracted |
| psrr_known_floor_730k | 1 | <= 63 | uV | 0.001313 | - | - | - | met | hoksa_bias and hoksa_ota extracted |
| noise_every_corner (stretch) | 1 | <= 300 | uV rms | 226.6 | 168.7 | 235.9 | 284.8 | met (stretch) | hoksa_bias and hoksa_ota extracted |
| offset_nominal (stretch) | 1 | <= 3 | mV | 0.04401 | 0.01778 | 0.03674 | 0.1283 | met (stretch) | hoksa_bias and hoksa_ota extracted |
| supply_every_corner (stretch) | 1 | <= 80 | uA | 68.02 | 67.31 | 72.18 | 76.39 | met (stretch) | hoksa_bias and hoksa_ota extracted |
| aperture_delay (stretch) | 1 |  | ns | -5.223 | -26.56 | -12.74 | -4.335 | measured (stretch, no limit) | hoksa_bias and hoksa_ota extracted |
| aperture_p1e_lag (stretch) | 1 |  | ns | 5.821 | 27.61 | 13.52 | 4.779 | measured (stretch, no limit) | hoksa_bias and hoksa_ota extracted |
| aperture_clock_delay (stretch) | 1 |  | ns | 0.5984 | 1.049 | 0.7792 | 0.4434 | measured (stretch, no limit) | hoksa_bias and hoksa_ota extracted |
| droop (stretch) | 1 |  | uV/us | - | - | 108.2 | 143.1 | measured (stretch, no limit) | hoksa_bias and hoksa_ota extracted |
| droop_hold_max (stretch) | 1 |  | us | - | - | 4.141 | 3.286 | measured (stretch, no limit) | hoksa_bias and hoksa_ota extracted |
| droop_gain_share (stretch) | 1 |  | % | - | - | 6.503e-05 | 2.08e-06 | measured (stretch, no limit) | hoksa_bias and hoksa_ota extracted |
| ota_gain_ends | - | >= 73 | dB | 75.4 | 77.21 | **67.21** | **68.11** | missed, open (signoff/pending) | hoksa_bias and hoksa_ota extracted |
| ota_mirror_gain | - | >= 1.9 |  | 1.999 | 1.998 | 1.998 | 2 | met | hoksa_bias and hoksa_ota extracted |
| ota_mirror_gain_max | - | <= 2.1 |  | 2.003 | 1.998 | 2.001 | 2.007 | met | hoksa_bias and hoksa_ota extracted |
| ota_sys_offset | - | <= 0.5 | mV | 0.013 | 0.008639 | 0.02048 | 0.02379 | met | hoksa_bias and hoksa_ota extracted |
| bias_pin_headroom | - | >= 0.4 | V | 1.139 | 0.8927 | 0.9823 | 1.385 | met | hoksa_bias extracted; hoksa_bias as its layout's finger netlist with each finger's drawn sa and sb |
| bias_pin_headroom_drawn | - | >= 0.4 | V | 1.139 | 0.8882 | 0.9815 | 1.384 | met | hoksa_bias extracted; hoksa_bias as its layout's finger netlist with each finger's drawn sa and sb |
| bias_source_saturation | - | <= 1 | % | 0.277 | 0.1983 | 0.3363 | 0.4173 | met | hoksa_bias extracted; hoksa_bias as its layout's finger netlist with each finger's drawn sa and sb |
| bias_tail_source | - | <= 2 | % | 0.03666 | 0.117 | 0.05023 | 0.04149 | met | hoksa_bias extracted; hoksa_bias as its layout's finger netlist with each finger's drawn sa and sb |
| bias_tail_drawn | - | <= 2 | % | 0.003588 | 0.004781 | 0.0006722 | 0.001246 | met | hoksa_bias extracted; hoksa_bias as its layout's finger netlist with each finger's drawn sa and sb |
| bias_cascodes_drawn | - | <= 1 | mV | 0.09184 | 0.09234 | 0.06362 | 0.06282 | met | hoksa_bias extracted; hoksa_bias as its layout's finger netlist with each finger's drawn sa and sb |
| ota_stress_mirror_gain | - | >= 1.9 |  | 1.999 | 1.998 | 1.998 | 2 | met | hoksa_bias extracted; hoksa_ota as its layout's finger netlist with each finger's drawn sa and sb |
| ota_stress_mirror_gain_max | - | <= 2.1 |  | 2.003 | 1.998 | 2.002 | 2.007 | met | hoksa_bias extracted; hoksa_ota as its layout's finger netlist with each finger's drawn sa and sb |
| model_gain_4 | 4 | <= 15 | % | - | - | 3.681 | - | met | model; transistors: hoksa_bias and hoksa_ota extracted |
| model_slew | 1 | <= 150 | ns | 83.48 | 94.11 | 87.5 | 70.72 | met | model; transistors: hoksa_bias and hoksa_ota extracted |
| model_ss_cold | 1 | <= 15 | % | - | 5.843 | - | - | met | model; transistors: hoksa_bias and hoksa_ota extracted |
| model_slew_ss_cold | 1 | <= 150 | ns | - | 94.11 | - | - | met | model; transistors: hoksa_bias and hoksa_ota extracted |
| clk_gap | - | >= 2 | ns | 6.244 | 12.86 | 10.14 | 4.036 | met | schematic |
| clk_gap_max | - | <= 15 | ns | 6.349 | 13.15 | 10.34 | 4.064 | met | schematic |
| clk_p1e_lead | - | >= 1 | ns | 2.689 | 3.923 | 5.242 | 2.272 | met | schematic |
| clk_hold_after_p2 | - | >= 0 | ns | 0.147 | 0.225 | 0.237 | 0.112 | met | schematic |
| clk_hold_before_p2 | - | >= 1 | ns | 2.817 | 4.08 | 5.505 | 2.383 | met | schematic |
| clk_edges | - | <= 2 | ns | 0.573 | 0.8738 | 0.7592 | 0.466 | met | schematic |
| clk_supply | - | <= 10 | uA | 1.191 | 0.9876 | 1.236 | 7.198 | met | schematic |
| clk_gap_fast_cold at temp=-40 | - | >= 2 | ns | - | - | - | 3.628 | met | schematic |
| clk_p1e_lead_fast_cold at temp=-40 | - | >= 1 | ns | - | - | - | 1.428 | met | schematic |
| clk_hold_before_p2_fast_cold at temp=-40 | - | >= 1 | ns | - | - | - | 1.507 | met | schematic |
| stability_hold_fast_cold at temp=-40 | 1 | >= 60 | deg | - | - | - | 77.91 | met | hoksa_bias and hoksa_ota extracted |
| stability_sample_fast_cold at temp=-40 | 1 | >= 45 | deg | - | - | - | 62.14 | met | hoksa_bias and hoksa_ota extracted |
| s1_ron | - | <= 10 | kohm | 1.855 | 6.304 | 2.543 | 1.124 | met | schematic |
| s2_ron | - | <= 2 | kohm | 0.4405 | 1.041 | 0.5723 | 0.2807 | met | schematic |
| s3_ron | - | <= 20 | kohm | 1.979 | 15.38 | 5.913 | 1.276 | met | schematic |
| stability_op_hold | 1 | <= 20 | mV | 0.01355 | 0.009228 | 0.0377 | 0.03881 | met | hoksa_bias and hoksa_ota extracted |
| stability_op_sample | 1 | <= 20 | mV | 0.013 | 0.008577 | 0.02092 | 0.02485 | met | hoksa_bias and hoksa_ota extracted |
| stability_op_gain | 1 | >= 73 | dB | 81.3 | 80.78 | 78.74 | 79.64 | met | hoksa_bias and hoksa_ota extracted |
| offset_hot | 1 | <= 3 | mV | - | - | 1.965 (sigma of 30) | 1.982 (sigma of 30) | met | hoksa_bias and hoksa_ota extracted |
| gain_mismatch | 1 | <= 0.15 | % | 0.07772 (worst of 30) | - | - | - | met | hoksa_bias and hoksa_ota extracted |
| flow_netlist | - | <= 0 |  | 0 | - | - | - | met | flow |
| seq_run_edges | - | >= 3 and <= 3 |  | 3 | 3 | 3 | 3 | met | schematic |
| seq_ready_holds | - | >= 2 and <= 2 |  | 2 | 2 | 2 | 2 | met | schematic |
| seq_clear_delay | - | <= 5 | ns | 1.003 | 1.575 | 1.35 | 0.691 | met | schematic |
| seq_pulse_ready_orphan | - | <= 0 |  | 0 | 0 | 0 | 0 | met | schematic |
| seq_pulse_min_clear | - | <= 10 | % | 2.715e-05 | 2.51e-05 | 5.446e-05 | 0.0001101 | met | schematic |
| seq_pulse_min_restart | - | >= 3 and <= 3 |  | 3 | 3 | 3 | 3 | met | schematic |
| seq_pulse_runt_width (stretch) | - |  | ns | 0.325 | 0.425 | 0.475 | 0.275 | measured (stretch, no limit) | schematic |
| seq_pulse_runt_ready (stretch) | - |  | ns | 0.07064 | 0.1468 | 0.07875 | 0.04506 | measured (stretch, no limit) | schematic |
| seq_ready_lead | - | >= 0.3 | ns | 0.796 | 1.222 | 1.192 | 0.619 | met | schematic |
| seq_release_edges_least | - | >= 3 and <= 4 |  | - | - | 3 | 3 | met | schematic |
| seq_release_edges_most | - | >= 3 and <= 4 |  | - | - | 3 | 4 | met | schematic |
| seq_gain_ready_edges | - | >= 2 and <= 2 |  | 2 | 2 | 2 | 2 | met | schematic |
| seq_gain_apply_edges | - | >= 3 and <= 3 |  | 3 | 3 | 3 | 3 | met | schematic |
| seq_gain_ready_holds | - | >= 2 and <= 2 |  | 2 | 2 | 2 | 2 | met | schematic |
| seq_gain_ready_lag (stretch) | - |  | ns | 0.41 | 0.804 | 0.707 | 0.329 | measured (stretch, no limit) | schematic |
| seq_idle_current | - | <= 1000 | nA | 0.6164 | 0.4022 | 0.8204 | 50.3 | met | schematic |
| clk_group_inside | - | >= 0 | ns | 0.102 | 0.118 | 0.172 | 0.11 | met | schematic |
| clk_group_p1e_lead | - | >= 1 | ns | 2.574 | 3.777 | 5.037 | 2.16 | met | schematic |
| clk_group_inside_fast_cold at temp=-40 | - | >= 0 | ns | - | - | - | 0.07 | met | schematic |
| clk_group_p1e_lead_fast_cold at temp=-40 | - | >= 1 | ns | - | - | - | 1.358 | met | schematic |
| clk_select_after_p2 | - | >= 0 | ns | 6.556 | 13.33 | 10.66 | 4.297 | met | schematic |
| clk_select_glitch | - | <= 10 | % | 0.8131 | 0.5494 | 0.9343 | 0.7794 | met | schematic |
| gain4_function | 4 | <= 2 | mV | 0.2785 | 0.2448 | 0.3859 | 0.4287 | met | hoksa_bias and hoksa_ota extracted |
| gain4_error | 4 | <= 0.15 | % | 0.06649 | 0.06223 | 0.1179 | 0.1067 | met | hoksa_bias and hoksa_ota extracted |
| gain4_supply | 4 | <= 80 | uA | 68.24 | - | - | - | met | hoksa_bias and hoksa_ota extracted |
| gain4_settle_rise | 4 | <= 450 | ns | - | - | 385.9 | - | met | hoksa_bias and hoksa_ota extracted |
| gain4_settle_fall | 4 | <= 450 | ns | - | - | 380.4 | - | met | hoksa_bias and hoksa_ota extracted |
| gain4_noise | 4 | <= 300 | uV rms | - | - | - | **682.8** | missed, open (signoff/pending) | hoksa_bias and hoksa_ota extracted |
| gain4_noise_input (stretch) | 4 |  | uV rms | - | - | - | 170.7 | measured (stretch, no limit) | hoksa_bias and hoksa_ota extracted |
| gain4_psrr_10k | 4 | >= 50 | dB | - | - | - | 65.05 | met | hoksa_bias and hoksa_ota extracted |
| gain4_stability_hold | 4 | >= 60 | deg | 81.11 | 84.4 | 83.42 | 80.63 | met | hoksa_bias and hoksa_ota extracted |
| gain4_stability_sample | 4 | >= 45 | deg | 69.87 | 84.03 | 72.48 | 68.54 | met | hoksa_bias and hoksa_ota extracted |
| cx_gain1 | 1 | <= 200 | fF | 190.7 | 195.4 | 188.2 | 186.2 | met | hoksa_bias and hoksa_ota extracted |
| cx_gain4 (stretch) | 4 |  | fF | - | - | - | 145 | measured (stretch, no limit) | hoksa_bias and hoksa_ota extracted |
| modes_before_change | - | <= 0.4 | mV | - | 9.41e-06 | - | 0.0001281 | met | hoksa_bias and hoksa_ota extracted |
| modes_wrong_gain | - | <= 0 |  | - | 0 | - | 0 | met | hoksa_bias and hoksa_ota extracted |
| modes_after_change | - | <= 2 | mV | - | 0.245 | - | 0.4275 | met | hoksa_bias and hoksa_ota extracted |
| modes_invalid_ready | - | <= 0 |  | - | 0 | - | 0 | met | hoksa_bias and hoksa_ota extracted |
| modes_invalid_kept | - | <= 2 | mV | - | 0.245 | - | 0.4277 | met | hoksa_bias and hoksa_ota extracted |
| modes_ready_holdoff (stretch) | - |  |  | - | 2 | - | 2 | measured (stretch, no limit) | hoksa_bias and hoksa_ota extracted |

### hoksa_ota (`signoff/hoksa_ota.toml`, verdict SIGNOFF PASS)

| row | gain | limit | unit | tt | ss_cold | ss_hot | ff_hot | status | view |
|---|---|---|---|---|---|---|---|---|---|
| settle_rise | 1 | <= 450 | ns | 253.8 | 274.9 | 335.9 | 250.4 | met | hoksa_ota extracted; the sequencer's kit cells from the kit's layouts, with the flow's wire capacitance |
| settle_fall | 1 | <= 450 | ns | 239.2 | 254.6 | 323 | 241.3 | met | hoksa_ota extracted; the sequencer's kit cells from the kit's layouts, with the flow's wire capacitance |

### hoksa_bias (`signoff/hoksa_bias.toml`, verdict SIGNOFF PASS)

| row | gain | limit | unit | tt | ss_cold | ss_hot | ff_hot | status | view |
|---|---|---|---|---|---|---|---|---|---|
| startup | - | <= 2 | us | 1.087 | 1.28 | 1.111 | 0.9645 | met | hoksa_bias extracted; the sequencer's kit cells from the kit's layouts, with the flow's wire capacitance |

<!-- RESULTS END -->

offset is the sigma of 30 fixed-seed mismatch samples at tt, offset_hot the sigma of the same 30
seeds at ss_hot and ff_hot; gain_mismatch is the worst of 30 samples with the kit's MIM mismatch
on. The rows named fast_cold run at ff, 1.98 V, -40 C, a crossing of the specification's ranges,
and stand in the ff_hot column. noise is an estimate: .noise of the hold and the sample
configurations added in power, which counts the OTA's flicker noise twice where the reset would
cancel part of it. The gain, transfer and offset rows read OUT 2 ns before HOLD falls with the
ADC connected; the bench ADC switch's own pedestal (a top-plate TG, 2 to 3 % of gain) is printed
apart by the gain and transfer benches. The supply-rejection rows fit the two tones to 40 held
samples of one run with the tones; the known-answer rows show that fit reading a 50 dB tone on VIN,
and the floor rows what the held samples hold at both tones without them (nanovolts). Every held-sample bench
keeps the samples taken while READY is high, and fails unless READY rises after exactly one hold,
except the modes bench, whose READY falls at each gain change: it reads READY as HOLD falls and judges
the last ready sample before each change of the GAIN pins and the first after it.

![settling at the four corners](doc/settle.png)

![held staircase at tt](doc/transfer.png)

Both plots come from the CI run above (a clean clone of cb4599f), with the OTA and the bias
extracted and the rest schematic: the settling by `make datasheet`, the staircase at tt by
`make plots`. doc/datasheet.md has the rest: held-sample error over the input range and at each gain, noise
contributions, the offset histogram and the layouts.

## Run it

On a fresh machine with the tools below, from the repository's root:

```
make sim        # the main job: the whole circuit at tt over the input staircase, printing the held samples
.ci/run         # the tests: installs what it uses, then runs `make check`
make logic      # the sequencer's random bench and reset test in Icarus (also a bench of the sign-off)
make flow       # the sequencer through the stock OpenROAD flow (also a bench of the sign-off)
make linearity  # outside CI: the model's transfer over 1024 codes at each gain, written to doc/linearity.md
make model-slips # outside CI: each slip of the model's review on a scratch copy, and the test that catches it
make crossings  # outside CI: each block's shortest bench at the crossings, written to doc/crossings.md
make modes      # outside CI: the benches of the gain rows at gains 2 and 4, every corner, JOBS runs at once: doc/modes.md
make plots      # the plots of doc/ from the last sign-off run and the layouts (MODES=build/modes: gain 2 in the held error at the gains)
make datasheet  # doc/datasheet.md and its plots from a finished sign-off run (RUN=clone COMMIT=hash)
```

`make check` (the test command) builds the sizing tables from ngspice sweeps (`make tables`),
draws the layouts into build/gds (`make layout`), runs the Python tests (`make test`), runs
`signoff run` whole on each configuration in signoff/ (the whole circuit, hoksa_ota and
hoksa_bias: every bench at every corner, the drawn checks and the planted faults), prints each
bench's run time summed over its run folders (.ci/bench_time.py) and signoff/pending. Every
configuration gets its share of the cores that the process may use (nproc reads its affinity),
none at a lower priority: the drawn blocks' two side by side with `signoff run -j` shares that add
up to the cores, then the whole circuit's with all of them. `.ci/run` prints its own CPU time,
user and system of every child, at the end.

CI time, each on a clean clone with an empty HOME, nothing else simulating on the machine:

| run | cores | wall | CPU |
|---|---|---|---|
| `.ci/run` of commit cb4599f | 8 | 22 min 9 s (`make check` 1328 s: the whole circuit's spec 867 s, its eight planted faults 336 s, the drawn blocks' configurations before them) | 124.9 core-minutes |
| `taskset -c 0,1 .ci/run` of commit 957ce33 (cb4599f with design notes, deck comments and the datasheet generator's wording) | 2 | 63 min 15 s (`make check` 3793 s: the whole circuit's spec 3131 s, its faults 409 s) | 125.0 core-minutes |
| `.ci/run` of commit e210a03, the first with the gains (the model bench failed on a port list, so two model faults ran nothing) | 8 | 42 min 19 s | 263.4 core-minutes |
| `.ci/run` of commit 30cc2b9, the gains | 8 | 44 min 38 s (`make check` 2676 s: the whole circuit's spec 2252 s, its ten planted faults 199 s) | 290.1 core-minutes |

The architecture's CI budget is 30 minutes on 8 cores, 100 minutes on 2 and 180 core-minutes with
the gain-4 rows. Before the gains CI held it (cb4599f); with them it does not: every whole-circuit
run costs about 1.8 times what it did (the sequencer's 441 transistors for the GAIN pins, the
capacitor groups' switches and the clock generator's gates), and the gain-4 rows, the model at
gain 4 and the mode-change bench add runs. The largest shares of the run of 30cc2b9, summed over
run folders: the offset bench's 94 runs 49.5 core-minutes, the psrr bench's five 45.3, seq_pulse's
four 33.3, the gain bench's 38 runs 32.4, the model's five 13.6. The cuts taken keep every row,
corner, seed and fault (doc/design-notes.md, "CI time at the gains"); the miss stands in
signoff/pending (ci_budget), and a 2-core run was not made. Its verdicts: SIGNOFF OPEN for
signoff/hoksa.toml, where the two rows that fail, the OTA's gain budget line ota_gain_ends and the
output noise at gain 4 (gain4_noise, out of reach), stand in signoff/pending with the two stretch
rows that print as missed; SIGNOFF PASS for signoff/hoksa_ota.toml and signoff/hoksa_bias.toml.
Nothing is signed off as a whole yet.

## Tools it needs

- `signoff`, the sign-off command of this machine: it simulates every bench of a configuration
  at the corners of its locked limits file, checks the drawn blocks, and judges each row. Its
  last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that fails stands in signoff/pending.
- ngspice 45, Magic, netgen and KLayout, the sky130A kit under $PDK_ROOT, Python 3 with numpy,
  pytest, gdstk and matplotlib (the klayout module for `make plots`), make and patch.
- Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME, for the sequencer.

## Repository

cells/ one block a file (cells/hoksa_seq.spice generated by flow/seq_spice.py); benches/ one
plain ngspice deck a row, with the post scripts that read the held samples (benches/measure.py),
the model's command bench (benches/model.py) and the crossings' configuration and script; sizing/
gm/ID, gamma, delay and R_on sweeps and the sinh sizing script; model/ the amplifier's model and
its linearity record; rtl/ the sequencer; tb/ its Icarus benches; flow/ its OpenROAD flow;
layout/ the gdstk scripts of the drawn blocks; signoff/ the configurations, the locked limits and
the pending list; tests/ the Python tests, their cases and the planted faults; doc/ the
datasheet (doc/datasheet.md, generated by doc/datasheet.py), the design notes, the design review
(doc/design_review.rst), the crossings' and linearity records and the plots (doc/plots.py).
Built files go to build/.
