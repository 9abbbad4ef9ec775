seq_pulse: short EN and RST_N low pulses after READY, and EN or RST_N falling mid-hold
* six sequencers on one clock, each with the clock generator and the ADC's switch on RUN; then a
* second transient of the same six that sweeps the EN and the RST_N low pulse from 0.1 to 4 ns

.include $ROOT/cells/hoksa_seq.spice
.include $ROOT/cells/hoksa_clkgen.spice
.include $ROOT/benches/adc_load.spice

* one sequencer with its loads: RUN drives a clock generator (150 um of wire), whose HOLD and
* HOLDB drive the ADC's sampling switch; BIAS_EN the bias block's enable gates and wire; READY a
* flag across the chip; SELB and SELC the clock generator's select latches (150 um of wire each).
* GAIN1 GAIN0 at 00, gain 1. The clock generator takes CLK at clkg, a copy that the sweep holds low
.subckt seq_unit vdd vdda clk clkg en rst_n run ready hold
xseq vdd 0 clk rst_n en 0 0 bias_en run ready selb selc hoksa_seq
xclk vdda 0 clkg run p1 p1b p1e p1eb p2 p2b hold holdb selb selc pb1 pb1b pb2
+ pc1 pc1b pc2 gb gbn gc gcn hoksa_clkgen
xadc vdda 0 vheld hold holdb 0 vdda vheld adc adc_load
vheld vheld 0 0.8
cw_run run 0 15f
c_bias_en bias_en 0 23f
cw_ready ready 0 20f
cw_selb selb 0 15f
cw_selc selc 0 15f
.ends seq_unit

* supplies ramped from zero
vsup vdd 0 pwl(0 0 0.1u {vdd})
vdda vdda 0 pwl(0 0 0.1u {vdd})

* CLK at 1 MHz through 100 ohm, 2 ns edges: rises at 1, 2, 3 ... us, falls half a period later.
* Each edge is ten segments of 0.2 ns, so that the run steps finely across it and coarsely between
* edges: a step across a whole edge passed a flop's data half a period early (seq bench).
vclk clk_src 0 pwl(0 0 0.2n {0.1*vdd} 0.4n {0.2*vdd} 0.6n {0.3*vdd} 0.8n {0.4*vdd} 1.0n {0.5*vdd} 1.2n {0.6*vdd} 1.4n {0.7*vdd} 1.6n {0.8*vdd} 1.8n {0.9*vdd} 2n {vdd}
+ 500n {vdd} 500.2n {0.9*vdd} 500.4n {0.8*vdd} 500.6n {0.7*vdd} 500.8n {0.6*vdd} 501.0n {0.5*vdd} 501.2n {0.4*vdd} 501.4n {0.3*vdd} 501.6n {0.2*vdd} 501.8n {0.1*vdd} 502n 0 1000n 0) r=0 td=1u
rclk clk_src clk 100
* the sweep's CLK at 10 MHz, the same edges, through its own 100 ohm. In the first run that is open
* (1 Tohm) and its delay lies past the run's end; the second run swaps the two resistors
.param tclk2 = 100n
vclk2 clk_fast 0 pwl(0 0 0.2n {0.1*vdd} 0.4n {0.2*vdd} 0.6n {0.3*vdd} 0.8n {0.4*vdd} 1.0n {0.5*vdd} 1.2n {0.6*vdd} 1.4n {0.7*vdd} 1.6n {0.8*vdd} 1.8n {0.9*vdd} 2n {vdd}
+ {tclk2/2} {vdd} {tclk2/2 + 0.2n} {0.9*vdd} {tclk2/2 + 0.4n} {0.8*vdd} {tclk2/2 + 0.6n} {0.7*vdd} {tclk2/2 + 0.8n} {0.6*vdd} {tclk2/2 + 1.0n} {0.5*vdd}
+ {tclk2/2 + 1.2n} {0.4*vdd} {tclk2/2 + 1.4n} {0.3*vdd} {tclk2/2 + 1.6n} {0.2*vdd} {tclk2/2 + 1.8n} {0.1*vdd} {tclk2/2 + 2n} 0 {tclk2} 0) r=0 td=20u
rclk2 clk_fast clk 1e12
* the clock generators' CLK, clkg: on CLK through 1 ohm, and 1 Tohm to ground. The sweep swaps the
* two, so that they sit in the hold phase, as at every pulse, and switch only with RUN: clocked,
* they made it 2.6 times as long, and a 1 MHz run with them clocked gives the same runts (design
* notes, "Clear pulses under the minimum")
rclkg clk clkg 1
rclkg0 clkg 0 1e12

* RST_N low until 0.2 us, EN high from 0.4 us, so that READY rises at 4.5 us; 2 ns edges
.param trst = 0.2u
.param ten = 0.4u
* the pulses, 0.1 ns edges, widths at half the supply: the pin table's minimum and a quarter of it,
* 250 ns into the hold that follows READY
.param tpulse = 4.75u
.param wmin = 4n
.param wquarter = 1n
* EN or RST_N falling 50 ns into the next hold, with CLK running
.param tstop = 5.55u

* a: EN at the minimum; b: EN at a quarter; c, d: RST_N likewise; e: EN falls mid-hold; f: RST_N
vrst_a rst_a_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
ven_a en_a_src 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd} {tpulse} {vdd} {tpulse + 0.1n} 0 {tpulse + wmin} 0 {tpulse + wmin + 0.1n} {vdd})
vrst_b rst_b_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
ven_b en_b_src 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd} {tpulse} {vdd} {tpulse + 0.1n} 0 {tpulse + wquarter} 0 {tpulse + wquarter + 0.1n} {vdd})
vrst_c rst_c_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd} {tpulse} {vdd} {tpulse + 0.1n} 0 {tpulse + wmin} 0 {tpulse + wmin + 0.1n} {vdd})
ven_c en_c_src 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
vrst_d rst_d_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd} {tpulse} {vdd} {tpulse + 0.1n} 0 {tpulse + wquarter} 0 {tpulse + wquarter + 0.1n} {vdd})
ven_d en_d_src 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
vrst_e rst_e_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
ven_e en_e_src 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd} {tstop} {vdd} {tstop + 0.1n} 0)
vrst_f rst_f_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd} {tstop} {vdd} {tstop + 0.1n} 0)
ven_f en_f_src 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})

* The sweep (second run): EN of units a, b and c and RST_N of d, e and f low for 0.1 ns, for 0.2 to
* 1 ns in steps of 0.05 ns, where the clear races the flops, and for 1.5, 2.5 and 4 ns. RST_N's fine
* steps sit halfway between EN's (0.175 to 0.975 ns): the two pins, one NAND's inputs, together
* sample a runt window at 0.025 ns. A unit takes a pulse every four periods of the sweep's clock,
* 40 ns into the hold phase that READY rose at (tsw, from 0.84 us): RUN is back at the third rising
* edge and READY at the second falling edge after it, one period before the next pulse. Each swept
* pin has a source of its own for the sweep, its release as above and then the pulses, widths at
* half the supply and 0.1 ns edges as above, through 100 ohm that is open in the first run
* (1 Tohm), where its delay lies past the run's end; the second run swaps it with the pin's
* first-run resistor.
.param tsw = 840n
.param psw = {4*tclk2}
.param wa0 = 0.1n wa1 = 0.3n wa2 = 0.45n wa3 = 0.6n wa4 = 0.75n wa5 = 0.9n wa6 = 1.5n
.param wb0 = 0.2n wb1 = 0.35n wb2 = 0.5n wb3 = 0.65n wb4 = 0.8n wb5 = 0.95n wb6 = 2.5n
.param wc0 = 0.25n wc1 = 0.4n wc2 = 0.55n wc3 = 0.7n wc4 = 0.85n wc5 = 1n wc6 = 4n
.param wd0 = 0.1n wd1 = 0.275n wd2 = 0.425n wd3 = 0.575n wd4 = 0.725n wd5 = 0.875n wd6 = 1.5n
.param we0 = 0.175n we1 = 0.325n we2 = 0.475n we3 = 0.625n we4 = 0.775n we5 = 0.925n we6 = 2.5n
.param wf0 = 0.225n wf1 = 0.375n wf2 = 0.525n wf3 = 0.675n wf4 = 0.825n wf5 = 0.975n wf6 = 4n
vsw_a en_a_sw 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd}
+ {tsw} {vdd} {tsw + 0.1n} 0 {tsw + wa0} 0 {tsw + wa0 + 0.1n} {vdd}
+ {tsw + psw} {vdd} {tsw + psw + 0.1n} 0 {tsw + psw + wa1} 0 {tsw + psw + wa1 + 0.1n} {vdd}
+ {tsw + 2*psw} {vdd} {tsw + 2*psw + 0.1n} 0 {tsw + 2*psw + wa2} 0 {tsw + 2*psw + wa2 + 0.1n} {vdd}
+ {tsw + 3*psw} {vdd} {tsw + 3*psw + 0.1n} 0 {tsw + 3*psw + wa3} 0 {tsw + 3*psw + wa3 + 0.1n} {vdd}
+ {tsw + 4*psw} {vdd} {tsw + 4*psw + 0.1n} 0 {tsw + 4*psw + wa4} 0 {tsw + 4*psw + wa4 + 0.1n} {vdd}
+ {tsw + 5*psw} {vdd} {tsw + 5*psw + 0.1n} 0 {tsw + 5*psw + wa5} 0 {tsw + 5*psw + wa5 + 0.1n} {vdd}
+ {tsw + 6*psw} {vdd} {tsw + 6*psw + 0.1n} 0 {tsw + 6*psw + wa6} 0 {tsw + 6*psw + wa6 + 0.1n} {vdd}) td=20u
rsw_a en_a_sw en_a 1e12
vsw_b en_b_sw 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd}
+ {tsw} {vdd} {tsw + 0.1n} 0 {tsw + wb0} 0 {tsw + wb0 + 0.1n} {vdd}
+ {tsw + psw} {vdd} {tsw + psw + 0.1n} 0 {tsw + psw + wb1} 0 {tsw + psw + wb1 + 0.1n} {vdd}
+ {tsw + 2*psw} {vdd} {tsw + 2*psw + 0.1n} 0 {tsw + 2*psw + wb2} 0 {tsw + 2*psw + wb2 + 0.1n} {vdd}
+ {tsw + 3*psw} {vdd} {tsw + 3*psw + 0.1n} 0 {tsw + 3*psw + wb3} 0 {tsw + 3*psw + wb3 + 0.1n} {vdd}
+ {tsw + 4*psw} {vdd} {tsw + 4*psw + 0.1n} 0 {tsw + 4*psw + wb4} 0 {tsw + 4*psw + wb4 + 0.1n} {vdd}
+ {tsw + 5*psw} {vdd} {tsw + 5*psw + 0.1n} 0 {tsw + 5*psw + wb5} 0 {tsw + 5*psw + wb5 + 0.1n} {vdd}
+ {tsw + 6*psw} {vdd} {tsw + 6*psw + 0.1n} 0 {tsw + 6*psw + wb6} 0 {tsw + 6*psw + wb6 + 0.1n} {vdd}) td=20u
rsw_b en_b_sw en_b 1e12
vsw_c en_c_sw 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd}
+ {tsw} {vdd} {tsw + 0.1n} 0 {tsw + wc0} 0 {tsw + wc0 + 0.1n} {vdd}
+ {tsw + psw} {vdd} {tsw + psw + 0.1n} 0 {tsw + psw + wc1} 0 {tsw + psw + wc1 + 0.1n} {vdd}
+ {tsw + 2*psw} {vdd} {tsw + 2*psw + 0.1n} 0 {tsw + 2*psw + wc2} 0 {tsw + 2*psw + wc2 + 0.1n} {vdd}
+ {tsw + 3*psw} {vdd} {tsw + 3*psw + 0.1n} 0 {tsw + 3*psw + wc3} 0 {tsw + 3*psw + wc3 + 0.1n} {vdd}
+ {tsw + 4*psw} {vdd} {tsw + 4*psw + 0.1n} 0 {tsw + 4*psw + wc4} 0 {tsw + 4*psw + wc4 + 0.1n} {vdd}
+ {tsw + 5*psw} {vdd} {tsw + 5*psw + 0.1n} 0 {tsw + 5*psw + wc5} 0 {tsw + 5*psw + wc5 + 0.1n} {vdd}
+ {tsw + 6*psw} {vdd} {tsw + 6*psw + 0.1n} 0 {tsw + 6*psw + wc6} 0 {tsw + 6*psw + wc6 + 0.1n} {vdd}) td=20u
rsw_c en_c_sw en_c 1e12
vsw_d rst_d_sw 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd}
+ {tsw} {vdd} {tsw + 0.1n} 0 {tsw + wd0} 0 {tsw + wd0 + 0.1n} {vdd}
+ {tsw + psw} {vdd} {tsw + psw + 0.1n} 0 {tsw + psw + wd1} 0 {tsw + psw + wd1 + 0.1n} {vdd}
+ {tsw + 2*psw} {vdd} {tsw + 2*psw + 0.1n} 0 {tsw + 2*psw + wd2} 0 {tsw + 2*psw + wd2 + 0.1n} {vdd}
+ {tsw + 3*psw} {vdd} {tsw + 3*psw + 0.1n} 0 {tsw + 3*psw + wd3} 0 {tsw + 3*psw + wd3 + 0.1n} {vdd}
+ {tsw + 4*psw} {vdd} {tsw + 4*psw + 0.1n} 0 {tsw + 4*psw + wd4} 0 {tsw + 4*psw + wd4 + 0.1n} {vdd}
+ {tsw + 5*psw} {vdd} {tsw + 5*psw + 0.1n} 0 {tsw + 5*psw + wd5} 0 {tsw + 5*psw + wd5 + 0.1n} {vdd}
+ {tsw + 6*psw} {vdd} {tsw + 6*psw + 0.1n} 0 {tsw + 6*psw + wd6} 0 {tsw + 6*psw + wd6 + 0.1n} {vdd}) td=20u
rsw_d rst_d_sw rst_d 1e12
vsw_e rst_e_sw 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd}
+ {tsw} {vdd} {tsw + 0.1n} 0 {tsw + we0} 0 {tsw + we0 + 0.1n} {vdd}
+ {tsw + psw} {vdd} {tsw + psw + 0.1n} 0 {tsw + psw + we1} 0 {tsw + psw + we1 + 0.1n} {vdd}
+ {tsw + 2*psw} {vdd} {tsw + 2*psw + 0.1n} 0 {tsw + 2*psw + we2} 0 {tsw + 2*psw + we2 + 0.1n} {vdd}
+ {tsw + 3*psw} {vdd} {tsw + 3*psw + 0.1n} 0 {tsw + 3*psw + we3} 0 {tsw + 3*psw + we3 + 0.1n} {vdd}
+ {tsw + 4*psw} {vdd} {tsw + 4*psw + 0.1n} 0 {tsw + 4*psw + we4} 0 {tsw + 4*psw + we4 + 0.1n} {vdd}
+ {tsw + 5*psw} {vdd} {tsw + 5*psw + 0.1n} 0 {tsw + 5*psw + we5} 0 {tsw + 5*psw + we5 + 0.1n} {vdd}
+ {tsw + 6*psw} {vdd} {tsw + 6*psw + 0.1n} 0 {tsw + 6*psw + we6} 0 {tsw + 6*psw + we6 + 0.1n} {vdd}) td=20u
rsw_e rst_e_sw rst_e 1e12
vsw_f rst_f_sw 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd}
+ {tsw} {vdd} {tsw + 0.1n} 0 {tsw + wf0} 0 {tsw + wf0 + 0.1n} {vdd}
+ {tsw + psw} {vdd} {tsw + psw + 0.1n} 0 {tsw + psw + wf1} 0 {tsw + psw + wf1 + 0.1n} {vdd}
+ {tsw + 2*psw} {vdd} {tsw + 2*psw + 0.1n} 0 {tsw + 2*psw + wf2} 0 {tsw + 2*psw + wf2 + 0.1n} {vdd}
+ {tsw + 3*psw} {vdd} {tsw + 3*psw + 0.1n} 0 {tsw + 3*psw + wf3} 0 {tsw + 3*psw + wf3 + 0.1n} {vdd}
+ {tsw + 4*psw} {vdd} {tsw + 4*psw + 0.1n} 0 {tsw + 4*psw + wf4} 0 {tsw + 4*psw + wf4 + 0.1n} {vdd}
+ {tsw + 5*psw} {vdd} {tsw + 5*psw + 0.1n} 0 {tsw + 5*psw + wf5} 0 {tsw + 5*psw + wf5 + 0.1n} {vdd}
+ {tsw + 6*psw} {vdd} {tsw + 6*psw + 0.1n} 0 {tsw + 6*psw + wf6} 0 {tsw + 6*psw + wf6 + 0.1n} {vdd}) td=20u
rsw_f rst_f_sw rst_f 1e12

* every input through 100 ohm
rrst_a rst_a_src rst_a 100
ren_a en_a_src en_a 100
rrst_b rst_b_src rst_b 100
ren_b en_b_src en_b 100
rrst_c rst_c_src rst_c 100
ren_c en_c_src en_c 100
rrst_d rst_d_src rst_d 100
ren_d en_d_src en_d 100
rrst_e rst_e_src rst_e 100
ren_e en_e_src en_e 100
rrst_f rst_f_src rst_f 100
ren_f en_f_src en_f 100

xa vdd vdda clk clkg en_a rst_a run_a ready_a hold_a seq_unit
xb vdd vdda clk clkg en_b rst_b run_b ready_b hold_b seq_unit
xc vdd vdda clk clkg en_c rst_c run_c ready_c hold_c seq_unit
xd vdd vdda clk clkg en_d rst_d run_d ready_d hold_d seq_unit
xe vdd vdda clk clkg en_e rst_e run_e ready_e hold_e seq_unit
xf vdd vdda clk clkg en_f rst_f run_f ready_f hold_f seq_unit

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time (design notes, "CI time")
.options klu method=gear
.control
set num_threads=1
save v(vdd) v(clk) v(en_a) v(en_b) v(rst_c) v(rst_d) v(en_e) v(rst_f)
save v(run_a) v(run_b) v(run_c) v(run_d) v(run_e) v(run_f)
save v(ready_a) v(ready_b) v(ready_c) v(ready_d) v(ready_e) v(ready_f) v(hold_e) v(hold_f)
* for the sweep
save v(rst_a) v(rst_b) v(en_c) v(en_d) v(rst_e) v(en_f) v(hold_a) v(hold_b) v(hold_c) v(hold_d)
* a 5 ns step at most between the clock's edges; the pulses' corners add their own steps
tran 0.1n 9u 0 5n
let vs = v(vdd)[length(v(vdd)) - 1]
let h = vs/2

* READY high while RUN is low, at any time point of the run, in any unit
let orphan_a = (v(ready_a) gt h) * (v(run_a) lt h)
let orphan_b = (v(ready_b) gt h) * (v(run_b) lt h)
let orphan_c = (v(ready_c) gt h) * (v(run_c) lt h)
let orphan_d = (v(ready_d) gt h) * (v(run_d) lt h)
let orphan_e = (v(ready_e) gt h) * (v(run_e) lt h)
let orphan_f = (v(ready_f) gt h) * (v(run_f) lt h)
let orphan_points = length(v(vdd)) * (mean(orphan_a) + mean(orphan_b) + mean(orphan_c) + mean(orphan_d) + mean(orphan_e) + mean(orphan_f))

* READY up in every unit before the pulses, and the pulses' own edges
meas tran ready_before_pulse min v(ready_a) from=4.6u to=4.74u
meas tran ready_before_b min v(ready_b) from=4.6u to=4.74u
meas tran ready_before_c min v(ready_c) from=4.6u to=4.74u
meas tran ready_before_d min v(ready_d) from=4.6u to=4.74u
meas tran ready_before_e min v(ready_e) from=5.4u to=5.54u
meas tran ready_before_f min v(ready_f) from=5.4u to=5.54u
meas tran pa_fall when v(en_a)=h fall=1 td=4.7u
meas tran pa_rise when v(en_a)=h rise=1 td=4.7u
meas tran pb_fall when v(en_b)=h fall=1 td=4.7u
meas tran pb_rise when v(en_b)=h rise=1 td=4.7u
meas tran pc_fall when v(rst_c)=h fall=1 td=4.7u
meas tran pc_rise when v(rst_c)=h rise=1 td=4.7u
meas tran pd_fall when v(rst_d)=h fall=1 td=4.7u
meas tran pd_rise when v(rst_d)=h rise=1 td=4.7u

* RUN and READY after the pulses until the next rising edge; RUN's return after the minimum ones
meas tran left_run_a max v(run_a) from=4.775u to=4.99u
meas tran left_ready_a max v(ready_a) from=4.775u to=4.99u
meas tran left_run_c max v(run_c) from=4.775u to=4.99u
meas tran left_ready_c max v(ready_c) from=4.775u to=4.99u
meas tran left_run_b max v(run_b) from=4.775u to=4.99u
meas tran left_ready_b max v(ready_b) from=4.775u to=4.99u
meas tran left_run_d max v(run_d) from=4.775u to=4.99u
meas tran left_ready_d max v(ready_d) from=4.775u to=4.99u
meas tran restart_a when v(run_a)=h rise=1 td=4.76u
meas tran restart_c when v(run_c)=h rise=1 td=4.76u
meas tran tr5 when v(clk)=h rise=5
meas tran tr6 when v(clk)=h rise=6
meas tran tr7 when v(clk)=h rise=7
meas tran tr8 when v(clk)=h rise=8

* EN or RST_N falling mid-hold: READY's fall against HOLD's, HOLD high before
meas tran hold_before_e min v(hold_e) from=5.52u to=5.549u
meas tran hold_before_f min v(hold_f) from=5.52u to=5.549u
meas tran stop_e when v(en_e)=h fall=1 td=5.5u
meas tran stop_f when v(rst_f)=h fall=1 td=5.5u
meas tran ready_fall_e when v(ready_e)=h fall=1 td=5.5u
meas tran ready_fall_f when v(ready_f)=h fall=1 td=5.5u
meas tran hold_fall_e when v(hold_e)=h fall=1 td=5.5u
meas tran hold_fall_f when v(hold_f)=h fall=1 td=5.5u
meas tran run_fall_e when v(run_e)=h fall=1 td=5.5u
meas tran run_fall_f when v(run_f)=h fall=1 td=5.5u

* a failed measure leaves its vector unset or stale: check every level and the order of every crossing
if (ready_before_pulse lt 0.9*vs) | (ready_before_b lt 0.9*vs) | (ready_before_c lt 0.9*vs) | (ready_before_d lt 0.9*vs) | (ready_before_e lt 0.9*vs) | (ready_before_f lt 0.9*vs)
  echo "seq_pulse: READY not high before a pulse or a stop"
  quit 1
end
if (hold_before_e lt 0.9*vs) | (hold_before_f lt 0.9*vs)
  echo "seq_pulse: HOLD not high when EN or RST_N falls"
  quit 1
end
if (pa_fall gt pa_rise) | (pb_fall gt pb_rise) | (pc_fall gt pc_rise) | (pd_fall gt pd_rise) | (pa_fall lt 4.7u) | (pa_rise gt 4.76u) | (pb_rise gt 4.76u) | (pc_rise gt 4.76u) | (pd_rise gt 4.76u)
  echo "seq_pulse: pulse crossings missing or out of order"
  quit 1
end
if (tr5 gt tr6) | (tr6 gt tr7) | (tr7 gt tr8) | (tr5 lt 4.9u) | (restart_a lt tr5) | (restart_c lt tr5) | (restart_a gt tr8 + 50n) | (restart_c gt tr8 + 50n)
  echo "seq_pulse: RUN's restart or the clock's crossings missing or out of order"
  quit 1
end
if (stop_e gt ready_fall_e) | (stop_f gt ready_fall_f) | (ready_fall_e gt 5.56u) | (ready_fall_f gt 5.56u) | (stop_e gt hold_fall_e) | (stop_f gt hold_fall_f) | (hold_fall_e gt 5.56u) | (hold_fall_f gt 5.56u) | (stop_e gt run_fall_e) | (stop_f gt run_fall_f) | (run_fall_e gt 5.56u) | (run_fall_f gt 5.56u)
  echo "seq_pulse: the mid-hold stop's crossings missing or out of order"
  quit 1
end

let pulse_min_ns = min(pa_rise - pa_fall, pc_rise - pc_fall) * 1e9
let pulse_quarter_ns = max(pb_rise - pb_fall, pd_rise - pd_fall) * 1e9
let min_pulse_left_pct = max(max(left_run_a, left_ready_a), max(left_run_c, left_ready_c)) / vs * 100
let quarter_left_pct = max(max(left_run_b, left_ready_b), max(left_run_d, left_ready_d)) / vs * 100
* rising edges from the pulse to RUN's return, 50 ns after each for the cells' delay
let w = 50n
let restart_edges_a = (tr5 lt restart_a + w) + (tr6 lt restart_a + w) + (tr7 lt restart_a + w) + (tr8 lt restart_a + w)
let restart_edges_c = (tr5 lt restart_c + w) + (tr6 lt restart_c + w) + (tr7 lt restart_c + w) + (tr8 lt restart_c + w)
let min_pulse_restart_edges = min(restart_edges_a, restart_edges_c)
let ready_lead_en_ns = (hold_fall_e - ready_fall_e) * 1e9
let ready_lead_rst_ns = (hold_fall_f - ready_fall_f) * 1e9
let ready_lead_ns = min(ready_lead_en_ns, ready_lead_rst_ns)
let ready_delay_stop_ns = max(ready_fall_e - stop_e, ready_fall_f - stop_f) * 1e9
let run_delay_stop_ns = max(run_fall_e - stop_e, run_fall_f - stop_f) * 1e9
let hold_delay_stop_ns = min(hold_fall_e - stop_e, hold_fall_f - stop_f) * 1e9
print orphan_points pulse_min_ns pulse_quarter_ns min_pulse_left_pct min_pulse_restart_edges quarter_left_pct
print ready_lead_ns ready_lead_en_ns ready_lead_rst_ns ready_delay_stop_ns run_delay_stop_ns hold_delay_stop_ns

* The sweep, a second transient of the same circuit. alter swaps the 1 MHz clock and the swept
* pins' first-run sources for the sweep's, brings those in by their delays, and holds the clock
* generators' CLK low; none of that needs a reset. RST_N and EN rise at 0.2 and 0.4 us as before;
* the first rising edge at 0.45 us, RUN at 0.65 us, READY at 0.8 us, the pulses at 0.84 to 3.24 us,
* READY back for the last time at 3.6 us; the first run's pulses at 4.75 us lie past the run's end.
* benches/post_seq_pulse.py reads it and fails the run unless every pulse finds READY, RUN and HOLD
* high and CLK low and each pin's widths are all there. Cost: eight clock edges a pulse, seven
* pulses a unit. At ss_hot the sweep takes 78 s against the first run's 46 s, the deck 124 s
* against 41 s without the sweep (ngspice alone, one core)
alter rclk = 1e12
alter rclk2 = 100
alter @vclk2[td] = 449n
alter rclkg = 1e12
alter rclkg0 = 1
alter ren_a = 1e12
alter ren_b = 1e12
alter ren_c = 1e12
alter rrst_d = 1e12
alter rrst_e = 1e12
alter rrst_f = 1e12
alter rsw_a = 100
alter rsw_b = 100
alter rsw_c = 100
alter rsw_d = 100
alter rsw_e = 100
alter rsw_f = 100
alter @vsw_a[td] = 0
alter @vsw_b[td] = 0
alter @vsw_c[td] = 0
alter @vsw_d[td] = 0
alter @vsw_e[td] = 0
alter @vsw_f[td] = 0
tran 0.1n 3.64u 0 5n
set wr_singlescale
set wr_vecnames
wrdata seq_pulse_sweep.dat v(clk) v(en_a) v(rst_a) v(run_a) v(ready_a) v(hold_a) v(en_b) v(rst_b) v(run_b) v(ready_b) v(hold_b) v(en_c) v(rst_c) v(run_c) v(ready_c) v(hold_c) v(en_d) v(rst_d) v(run_d) v(ready_d) v(hold_d) v(en_e) v(rst_e) v(run_e) v(ready_e) v(hold_e) v(en_f) v(rst_f) v(run_f) v(ready_f) v(hold_f)
.endc
.end
