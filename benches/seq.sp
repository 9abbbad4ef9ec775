seq: the sequencer as kit-cell transistors
* RST_N through the supply ramp, EN, three CLK edges to RUN, two hold phases to READY, a change
* from gain 1 to gain 2 with its hold-off, then a clear

.include $ROOT/cells/hoksa_seq.spice
.include $ROOT/cells/hoksa_clkgen.spice

* the sequencer's own supply, ramped from zero, through 1 ohm; measured
vsup sup 0 pwl(0 0 0.1u {vdd})
rsup sup vdd 1
* the clock generator, RUN's load, on a supply of its own
vdda vdda 0 pwl(0 0 0.1u {vdd})

* RST_N low until 0.2 us, EN high from 0.4 us to 6.0 us, both through 100 ohm with 2 ns edges
vrst rst_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 0.4u 0 0.402u {vdd} 6u {vdd} 6.002u 0)
ren en_src en 100

* CLK at 1 MHz through 100 ohm, 2 ns edges: rises at 1, 2, 3, 4, 5 us; then three periods at
* 10 MHz, rises at 5.55, 5.65 and 5.75 us, so that the gain change below runs its course in 0.3 us
* (the logic does not depend on the period); stops low after 5.8 us
vclk clk_src 0 pwl(0 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0
+ 2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0 3u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0
+ 4u 0 4.002u {vdd} 4.5u {vdd} 4.502u 0 5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0
+ 5.55u 0 5.552u {vdd} 5.6u {vdd} 5.602u 0 5.65u 0 5.652u {vdd} 5.7u {vdd} 5.702u 0
+ 5.75u 0 5.752u {vdd} 5.8u {vdd} 5.802u 0)
rclk clk_src clk 100

* GAIN1 at 0; GAIN0 rises at 4.7 us, after READY, from gain 1 to gain 2, through 100 ohm with a
* 2 ns edge: synchronised at 5 and 5.55 us, where READY falls, applied at 5.65 us (SELB), READY
* back with the second hold phase after that, at 5.8 us
vgain gain_src 0 pwl(0 0 4.7u 0 4.702u {vdd})
rgain gain_src gain0 100

xseq vdd 0 clk rst_n en gain0 0 bias_en run ready selb selc hoksa_seq

* loads: RUN drives the clock generator's enable (150 um of wire); BIAS_EN the bias block's
* enable gates (about 8 fF) and 150 um of wire; READY a flag across the chip (200 um); SELB and
* SELC the clock generator's select latches (150 um of wire each)
xclk vdda 0 clk run p1 p1b p1e p1eb p2 p2b hold holdb selb selc pb1 pb1b pb2
+ pc1 pc1b pc2 gb gbn gc gcn hoksa_clkgen
cw_run run 0 15f
c_bias_en bias_en 0 23f
cw_ready ready 0 20f
cw_selb selb 0 15f
cw_selc selc 0 15f

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time (design notes, "CI time")
.options klu method=gear
.control
set num_threads=1
save v(sup) v(clk) v(en) v(bias_en) v(run) v(ready) i(vsup) v(gain0) v(selb) v(selc) v(hold)
* a 0.2 ns step at most: with 2 ns, a flop of the chain passed its data half a period early
tran 0.1n 8u 0 0.2n
let vs = v(sup)[length(v(sup)) - 1]
let h = vs/2
meas tran tbias when v(bias_en)=h rise=1
meas tran trun when v(run)=h rise=1
meas tran tready when v(ready)=h rise=1
meas tran tr1 when v(clk)=h rise=1
meas tran tr2 when v(clk)=h rise=2
meas tran tr3 when v(clk)=h rise=3
meas tran tr4 when v(clk)=h rise=4
meas tran tr5 when v(clk)=h rise=5
meas tran tf1 when v(clk)=h fall=1
meas tran tf2 when v(clk)=h fall=2
meas tran tf3 when v(clk)=h fall=3
meas tran tf4 when v(clk)=h fall=4
meas tran tf5 when v(clk)=h fall=5
meas tran tr6 when v(clk)=h rise=6
meas tran tr7 when v(clk)=h rise=7
meas tran tr8 when v(clk)=h rise=8
meas tran tf6 when v(clk)=h fall=6
meas tran tf7 when v(clk)=h fall=7
meas tran tf8 when v(clk)=h fall=8
meas tran tenf when v(en)=h fall=1
meas tran tbiasf when v(bias_en)=h fall=1
meas tran trunf when v(run)=h fall=1
meas tran treadyf when v(ready)=h fall=1 td=5.9u
meas tran before_clear min v(ready) from=5.85u to=5.99u
meas tran after_clear max v(ready) from=6.1u to=8u
meas tran idle avg i(vsup) from=7u to=8u
* the gain change: GAIN0's edge, READY's fall and HOLD's at the edge that synchronises it, SELB's
* rise, READY's return; SELC low throughout, SELB low after the clear
meas tran tgain when v(gain0)=h rise=1
meas tran treadyg when v(ready)=h fall=1
meas tran tholdg when v(hold)=h fall=1 td=5.52u
meas tran tselb when v(selb)=h rise=1
meas tran treadyb when v(ready)=h rise=2
meas tran ready_before_gain min v(ready) from=4.6u to=5.5u
meas tran selb_before max v(selb) from=0.5u to=5.6u
meas tran selc_max max v(selc) from=0.5u to=8u
meas tran selb_after_clear max v(selb) from=6.1u to=8u
* a failed measure leaves its vector unset or stale: check the order of every crossing
if (tbias gt tr1) | (tr1 gt tr2) | (tr2 gt tr3) | (tr3 gt trun) | (trun gt tready) | (tready gt tenf) | (tenf gt tbiasf) | (tenf gt trunf) | (tenf gt treadyf) | (tf8 gt tenf)
  echo "seq: crossings missing or out of order"
  quit 1
end
if (before_clear lt 0.9*vs) | (after_clear gt 0.1*vs)
  echo "seq: READY not high before the clear or not low after it"
  quit 1
end
if (tready gt tgain) | (tgain gt tr5) | (tr5 gt tr6) | (tr6 gt treadyg) | (treadyg gt tr7) | (tr7 gt tselb) | (tselb gt tf7) | (tf7 gt tr8) | (tr8 gt tf8) | (tf8 gt treadyb) | (treadyb gt tenf) | (tr6 gt tholdg) | (tholdg gt tr7)
  echo "seq: the gain change's crossings missing or out of order"
  quit 1
end
if (ready_before_gain lt 0.9*vs) | (selb_before gt 0.1*vs) | (selc_max gt 0.1*vs) | (selb_after_clear gt 0.1*vs)
  echo "seq: READY low before the gain change, SELB high before it or after the clear, or SELC high"
  quit 1
end
* rising CLK edges from BIAS_EN to RUN, falling ones from RUN to READY, 50 ns after each for the cells' delay
let w = 50n
let run_edges = (tr1 gt tbias)*(tr1 lt trun + w) + (tr2 gt tbias)*(tr2 lt trun + w) + (tr3 gt tbias)*(tr3 lt trun + w) + (tr4 gt tbias)*(tr4 lt trun + w) + (tr5 gt tbias)*(tr5 lt trun + w)
let ready_holds = (tf1 gt trun)*(tf1 lt tready + w) + (tf2 gt trun)*(tf2 lt tready + w) + (tf3 gt trun)*(tf3 lt tready + w) + (tf4 gt trun)*(tf4 lt tready + w) + (tf5 gt trun)*(tf5 lt tready + w)
let run_delay_ns = (trun - tr3) * 1e9
let ready_delay_ns = (tready - tf4) * 1e9
let clear_delay_ns = (max(tbiasf, max(trunf, treadyf)) - tenf) * 1e9
let idle_na = -idle * 1e9
* rising CLK edges from GAIN0's change to READY's fall and to SELB's rise, and falling ones from
* SELB's rise to READY's return, 20 ns after each for the cells' delay (the edges are 100 ns apart)
let wg = 20n
let gain_ready_edges = (tr5 gt tgain)*(tr5 lt treadyg + wg) + (tr6 gt tgain)*(tr6 lt treadyg + wg) + (tr7 gt tgain)*(tr7 lt treadyg + wg) + (tr8 gt tgain)*(tr8 lt treadyg + wg)
let gain_apply_edges = (tr5 gt tgain)*(tr5 lt tselb + wg) + (tr6 gt tgain)*(tr6 lt tselb + wg) + (tr7 gt tgain)*(tr7 lt tselb + wg) + (tr8 gt tgain)*(tr8 lt tselb + wg)
let gain_ready_holds = (tf6 gt tselb)*(tf6 lt treadyb + wg) + (tf7 gt tselb)*(tf7 lt treadyb + wg) + (tf8 gt tselb)*(tf8 lt treadyb + wg)
* READY's fall and SELB's rise after CLK's rise, and READY's fall after HOLD's at that edge: the
* hold phase that ends there held a sample at the old gain, valid, and an ADC that captures READY
* on HOLD's fall reads it high if its flop's hold time is under this lag
let ready_gain_delay_ns = (treadyg - tr6) * 1e9
let selb_delay_ns = (tselb - tr7) * 1e9
let ready_gain_lag_ns = (treadyg - tholdg) * 1e9
print run_edges ready_holds run_delay_ns ready_delay_ns clear_delay_ns idle_na
print gain_ready_edges gain_apply_edges gain_ready_holds ready_gain_delay_ns selb_delay_ns ready_gain_lag_ns
.endc
.end
