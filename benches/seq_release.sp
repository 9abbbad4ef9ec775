seq_release: EN released within 0.5 ns of a rising CLK edge
* four sequencers on one clock, each released at its own offset from the edge at 3 us

.include $ROOT/cells/hoksa_seq.spice
.include $ROOT/cells/hoksa_clkgen.spice

* one sequencer with the seq bench's loads: the clock generator and 150 um of wire on RUN, the
* bias block's enable on BIAS_EN, a flag's wire on READY, the select latches' wires on SELB and
* SELC; GAIN1 GAIN0 at 00, gain 1
.subckt seq_unit vdd vdda clk en rst_n run ready
xseq vdd 0 clk rst_n en 0 0 bias_en run ready selb selc hoksa_seq
xclk vdda 0 clk run p1 p1b p1e p1eb p2 p2b hold holdb selb selc pb1 pb1b pb2
+ pc1 pc1b pc2 gb gbn gc gcn hoksa_clkgen
cw_run run 0 15f
c_bias_en bias_en 0 23f
cw_ready ready 0 20f
cw_selb selb 0 15f
cw_selc selc 0 15f
.ends seq_unit

* supplies ramped from zero
vsup vdd 0 pwl(0 0 0.1u {vdd})
vdda vdda 0 pwl(0 0 0.1u {vdd})

* CLK at 1 MHz through 100 ohm, 2 ns edges: rises at 1, 2, 3 ... us, falls half a period later,
* half the supply 1 ns into each edge.
* Each edge is ten segments of 0.2 ns, so that the run steps finely across it and coarsely between
* edges: a step across a whole edge passed a flop's data half a period early (seq bench).
vclk clk_src 0 pwl(0 0 0.2n {0.1*vdd} 0.4n {0.2*vdd} 0.6n {0.3*vdd} 0.8n {0.4*vdd} 1.0n {0.5*vdd} 1.2n {0.6*vdd} 1.4n {0.7*vdd} 1.6n {0.8*vdd} 1.8n {0.9*vdd} 2n {vdd}
+ 500n {vdd} 500.2n {0.9*vdd} 500.4n {0.8*vdd} 500.6n {0.7*vdd} 500.8n {0.6*vdd} 501.0n {0.5*vdd} 501.2n {0.4*vdd} 501.4n {0.3*vdd} 501.6n {0.2*vdd} 501.8n {0.1*vdd} 502n 0 1000n 0) r=0 td=1u
rclk clk_src clk 100

* RST_N high from 0.2 us; EN rises in 0.1 ns, its half-supply point 0.45 and 0.15 ns before the
* edge at 3 us and 0.15 and 0.45 ns after it
vrst rst_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
rrst rst_src rst_n 100
.param tedge = 3.001u
ven_a en_a_src 0 pwl(0 0 {tedge - 0.45n - 0.05n} 0 {tedge - 0.45n + 0.05n} {vdd})
ven_b en_b_src 0 pwl(0 0 {tedge - 0.15n - 0.05n} 0 {tedge - 0.15n + 0.05n} {vdd})
ven_c en_c_src 0 pwl(0 0 {tedge + 0.15n - 0.05n} 0 {tedge + 0.15n + 0.05n} {vdd})
ven_d en_d_src 0 pwl(0 0 {tedge + 0.45n - 0.05n} 0 {tedge + 0.45n + 0.05n} {vdd})
ren_a en_a_src en_a 100
ren_b en_b_src en_b 100
ren_c en_c_src en_c 100
ren_d en_d_src en_d 100

xa vdd vdda clk en_a rst_n run_a ready_a seq_unit
xb vdd vdda clk en_b rst_n run_b ready_b seq_unit
xc vdd vdda clk en_c rst_n run_c ready_c seq_unit
xd vdd vdda clk en_d rst_n run_d ready_d seq_unit

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time (design notes, "CI time")
.options klu method=gear
.control
set num_threads=1
save v(vdd) v(clk) v(en_a) v(en_b) v(en_c) v(en_d) v(run_a) v(run_b) v(run_c) v(run_d)
* a 5 ns step at most between the clock's edges; the releases' corners add their own steps
tran 0.1n 6.5u 0 5n
let vs = v(vdd)[length(v(vdd)) - 1]
let h = vs/2
meas tran tr3 when v(clk)=h rise=3
meas tran tr4 when v(clk)=h rise=4
meas tran tr5 when v(clk)=h rise=5
meas tran tr6 when v(clk)=h rise=6
meas tran ten_a when v(en_a)=h rise=1
meas tran ten_b when v(en_b)=h rise=1
meas tran ten_c when v(en_c)=h rise=1
meas tran ten_d when v(en_d)=h rise=1
meas tran trun_a when v(run_a)=h rise=1
meas tran trun_b when v(run_b)=h rise=1
meas tran trun_c when v(run_c)=h rise=1
meas tran trun_d when v(run_d)=h rise=1

* a failed measure leaves its vector unset or stale: check the order of every crossing
if (tr3 gt tr4) | (tr4 gt tr5) | (tr5 gt tr6) | (abs(ten_a - tr3) gt 0.5n) | (abs(ten_b - tr3) gt 0.5n) | (abs(ten_c - tr3) gt 0.5n) | (abs(ten_d - tr3) gt 0.5n)
  echo "seq_release: clock or release crossings missing, or a release not within 0.5 ns of the edge"
  quit 1
end
if (trun_a lt ten_a) | (trun_b lt ten_b) | (trun_c lt ten_c) | (trun_d lt ten_d) | (trun_a gt tr6 + 50n) | (trun_b gt tr6 + 50n) | (trun_c gt tr6 + 50n) | (trun_d gt tr6 + 50n)
  echo "seq_release: RUN missing, or not between the release and the edge at 6 us"
  quit 1
end

* rising edges from 0.5 ns before the release to RUN, 50 ns after each for the cells' delay:
* the edge next to the release is the first, whether the chain takes it or not
let w = 50n
let g = 0.5n
let edges_a = (tr3 gt ten_a - g)*(tr3 lt trun_a + w) + (tr4 gt ten_a - g)*(tr4 lt trun_a + w) + (tr5 gt ten_a - g)*(tr5 lt trun_a + w) + (tr6 gt ten_a - g)*(tr6 lt trun_a + w)
let edges_b = (tr3 gt ten_b - g)*(tr3 lt trun_b + w) + (tr4 gt ten_b - g)*(tr4 lt trun_b + w) + (tr5 gt ten_b - g)*(tr5 lt trun_b + w) + (tr6 gt ten_b - g)*(tr6 lt trun_b + w)
let edges_c = (tr3 gt ten_c - g)*(tr3 lt trun_c + w) + (tr4 gt ten_c - g)*(tr4 lt trun_c + w) + (tr5 gt ten_c - g)*(tr5 lt trun_c + w) + (tr6 gt ten_c - g)*(tr6 lt trun_c + w)
let edges_d = (tr3 gt ten_d - g)*(tr3 lt trun_d + w) + (tr4 gt ten_d - g)*(tr4 lt trun_d + w) + (tr5 gt ten_d - g)*(tr5 lt trun_d + w) + (tr6 gt ten_d - g)*(tr6 lt trun_d + w)
let release_edges_least = min(min(edges_a, edges_b), min(edges_c, edges_d))
let release_edges_most = max(max(edges_a, edges_b), max(edges_c, edges_d))
let offset_a_ns = (ten_a - tr3) * 1e9
let offset_b_ns = (ten_b - tr3) * 1e9
let offset_c_ns = (ten_c - tr3) * 1e9
let offset_d_ns = (ten_d - tr3) * 1e9
print edges_a edges_b edges_c edges_d offset_a_ns offset_b_ns offset_c_ns offset_d_ns
print release_edges_least release_edges_most
.endc
.end
