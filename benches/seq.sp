seq: the sequencer as kit-cell transistors
* RST_N through the supply ramp, EN, three CLK edges to RUN, two hold phases to READY, then a clear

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

* CLK at 1 MHz through 100 ohm, 2 ns edges: rises at 1, 2, 3, 4, 5 us, stops low after 5.5 us
vclk clk_src 0 pwl(0 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0
+ 2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0 3u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0
+ 4u 0 4.002u {vdd} 4.5u {vdd} 4.502u 0 5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0)
rclk clk_src clk 100

xseq vdd 0 clk rst_n en bias_en run ready hoksa_seq

* loads: RUN drives the clock generator's enable (150 um of wire); BIAS_EN the bias block's
* enable gates (about 8 fF) and 150 um of wire; READY a flag across the chip (200 um)
xclk vdda 0 clk run p1 p1b p1e p1eb p2 p2b hold holdb selb selc pb1 pb1b pb2 pb2b
+ pc1 pc1b pc2 pc2b gb gbn gc gcn hoksa_clkgen
cw_run run 0 15f
c_bias_en bias_en 0 23f
cw_ready ready 0 20f

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time (design notes, "CI time")
.options klu method=gear
.control
set num_threads=1
save v(sup) v(clk) v(en) v(bias_en) v(run) v(ready) i(vsup)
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
meas tran tenf when v(en)=h fall=1
meas tran tbiasf when v(bias_en)=h fall=1
meas tran trunf when v(run)=h fall=1
meas tran treadyf when v(ready)=h fall=1
meas tran before_clear min v(ready) from=5.6u to=5.99u
meas tran after_clear max v(ready) from=6.1u to=8u
meas tran idle avg i(vsup) from=7u to=8u
* a failed measure leaves its vector unset or stale: check the order of every crossing
if (tbias gt tr1) | (tr1 gt tr2) | (tr2 gt tr3) | (tr3 gt trun) | (trun gt tready) | (tready gt tenf) | (tenf gt tbiasf) | (tenf gt trunf) | (tenf gt treadyf) | (tf5 gt tenf)
  echo "seq: crossings missing or out of order"
  quit 1
end
if (before_clear lt 0.9*vs) | (after_clear gt 0.1*vs)
  echo "seq: READY not high before the clear or not low after it"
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
print run_edges ready_holds run_delay_ns ready_delay_ns clear_delay_ns idle_na
.endc
.end
