clkgen: phase timing at the switch gates
* finding O4 and the clock generator's budget: gaps, P1E lead, HOLD inside P2, edges, current

.include $ROOT/benches/adc_load.spice

* supply, references, clock as in every bench
vsup sup 0 {vdd}
rsup sup vdd 1
vdda vdda 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.102u {vdd})
vclk clk_src 0 pulse({vdd} 0 0.6u 2n 2n 498n 1u)
rclk clk_src clk 100
vin vin 0 0.8
vcm vcm 0 0.8

* the generator drives the real switches and the bench ADC switch; its own supply is measured
* gain 1, then a change to gain 4 (finding G3): both selects rise 0.5 ns after CLK's rise at 1.1 us,
* as the sequencer's flop gives them, while HOLD and P2 are still high; the latched selects must
* move only after P2 and HOLD have fallen, and the group phases then run beside their parents
vsel sel 0 pwl(0 0 1.1005u 0 1.1006u {vdd})
xclk vdd 0 clk en p1 p1b p1e p1eb p2 p2b hold holdb sel sel pb1 pb1b pb2 pc1 pc1b pc2
+ gb gbn gc gcn hoksa_clkgen
xsc vdda 0 vin vcm x out p1 p1b p1e p1eb p2 p2b pb1 pb1b pb2 pc1 pc1b pc2 gb gbn gc gcn
+ hoksa_sc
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


* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time (design notes, "CI time")
.options klu method=gear
.control
set num_threads=1
save v(sup) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(hold) v(holdb) i(vsup)
save v(pb1) v(pb1b) v(pb2) v(pc1) v(pc1b) v(pc2) v(gb) v(gc)
tran 0.02n 2.7u
let vs = v(sup)[0]
let h = vs/2
let lo = vs*0.1
let hi = vs*0.9
* hold starts at CLK's second falling edge (1.6 us); sample starts at 2.1 us
meas tran tclkf when v(clk)=h fall=2
meas tran tp1ef when v(p1e)=h fall=2
meas tran tp1f when v(p1)=h fall=2
meas tran tp1br when v(p1b)=h rise=2
meas tran tp2r when v(p2)=h rise=2
meas tran tp2bf when v(p2b)=h fall=2
meas tran thr when v(hold)=h rise=2
meas tran thf when v(hold)=h fall=2
meas tran thbr when v(holdb)=h rise=2
meas tran tp2f when v(p2)=h fall=2
meas tran tp2br when v(p2b)=h rise=2
meas tran tp1r when v(p1)=h rise=2
meas tran tp1bf when v(p1b)=h fall=2
meas tran idd avg i(vsup) from=0.6u to=2.6u
* 10-90 % edges of each switch gate, both directions
meas tran e1 trig v(p1) val=hi fall=2 targ v(p1) val=lo fall=2
meas tran e2 trig v(p1) val=lo rise=2 targ v(p1) val=hi rise=2
meas tran e3 trig v(p1b) val=lo rise=2 targ v(p1b) val=hi rise=2
meas tran e4 trig v(p1b) val=hi fall=2 targ v(p1b) val=lo fall=2
meas tran e5 trig v(p1e) val=hi fall=2 targ v(p1e) val=lo fall=2
meas tran e6 trig v(p1e) val=lo rise=2 targ v(p1e) val=hi rise=2
meas tran e7 trig v(p1eb) val=lo rise=2 targ v(p1eb) val=hi rise=2
meas tran e8 trig v(p1eb) val=hi fall=2 targ v(p1eb) val=lo fall=2
meas tran e9 trig v(p2) val=lo rise=2 targ v(p2) val=hi rise=2
meas tran e10 trig v(p2) val=hi fall=2 targ v(p2) val=lo fall=2
meas tran e11 trig v(p2b) val=hi fall=2 targ v(p2b) val=lo fall=2
meas tran e12 trig v(p2b) val=lo rise=2 targ v(p2b) val=hi rise=2
* each group phase inside its parent at gain 4: the hold from 1.6 us and the sample from 2.1 us
* (the groups' first sample, from 1.1 us, starts with the select change, not with its parent)
meas tran tb1f when v(pb1)=h fall=1
meas tran tb1r when v(pb1)=h rise=2
meas tran tb1br when v(pb1b)=h rise=1
meas tran tb1bf when v(pb1b)=h fall=2
meas tran tc1f when v(pc1)=h fall=1
meas tran tc1r when v(pc1)=h rise=2
meas tran tc1br when v(pc1b)=h rise=1
meas tran tc1bf when v(pc1b)=h fall=2
meas tran tb2r when v(pb2)=h rise=1
meas tran tb2f when v(pb2)=h fall=1
meas tran tc2r when v(pc2)=h rise=1
meas tran tc2f when v(pc2)=h fall=1
* group edges, 10-90 %
meas tran g1 trig v(pb1) val=lo rise=2 targ v(pb1) val=hi rise=2
meas tran g2 trig v(pb1) val=hi fall=1 targ v(pb1) val=lo fall=1
meas tran g3 trig v(pb1b) val=hi fall=2 targ v(pb1b) val=lo fall=2
meas tran g4 trig v(pb1b) val=lo rise=1 targ v(pb1b) val=hi rise=1
meas tran g5 trig v(pb2) val=lo rise=1 targ v(pb2) val=hi rise=1
meas tran g6 trig v(pb2) val=hi fall=1 targ v(pb2) val=lo fall=1
meas tran g9 trig v(pc1) val=lo rise=2 targ v(pc1) val=hi rise=2
meas tran g10 trig v(pc1) val=hi fall=1 targ v(pc1) val=lo fall=1
meas tran g11 trig v(pc1b) val=hi fall=2 targ v(pc1b) val=lo fall=2
meas tran g12 trig v(pc1b) val=lo rise=1 targ v(pc1b) val=hi rise=1
meas tran g13 trig v(pc2) val=lo rise=1 targ v(pc2) val=hi rise=1
meas tran g14 trig v(pc2) val=hi fall=1 targ v(pc2) val=lo fall=1
* the gain change: P2 and HOLD fall after CLK's rise at 1.1 us, then GB and GC rise; no group
* hold phase may rise before the next hold at 1.6 us
meas tran tq2f when v(p2)=h fall=1
meas tran tqhf when v(hold)=h fall=1
meas tran tqgb when v(gb)=h rise=1
meas tran tqgc when v(gc)=h rise=1
meas tran qb2max max v(pb2) from=0.1u to=1.55u
meas tran qc2max max v(pc2) from=0.1u to=1.55u
let ok = 1
* a failed measure leaves its vector unset or stale: check every one before printing
if (tclkf < 1.59u) | (tclkf > 1.61u)
  let ok = 0
end
let emax = max(e1, max(e2, max(e3, max(e4, max(e5, max(e6, max(e7, max(e8, max(e9, max(e10, max(e11, e12)))))))))))
let gmax = max(g1, max(g2, max(g3, max(g4, max(g5, max(g6, max(g9, max(g10, max(g11, max(g12, max(g13, g14)))))))))))
let emax = max(emax, gmax)
* margins of each group phase inside its parent: active-high copies rise after and fall before
* the parent, active-low ones fall after and rise before
let in_s1 = min(min(tb1r - tp1r, tc1r - tp1r), min(tp1f - tb1f, tp1f - tc1f))
let in_s1b = min(min(tb1bf - tp1bf, tc1bf - tp1bf), min(tp1br - tb1br, tp1br - tc1br))
let in_s2 = min(min(tb2r - tp2r, tc2r - tp2r), min(tp2f - tb2f, tp2f - tc2f))
let group_inside_ns = min(min(in_s1, in_s1b), in_s2) * 1e9
* bottom-plate sampling at every gain: each group's S1 opens after S3 (P1E)
let group_p1e_lead_ns = (min(min(tb1f, tc1f), min(tb1br, tc1br)) - tp1ef) * 1e9
* the select reaches the groups after the hold phase has ended and HOLD has fallen
let select_after_p2_ns = (min(tqgb, tqgc) - max(tq2f, tqhf)) * 1e9
let select_glitch_pct = max(qb2max, qc2max) / vs * 100
let gap_h = tp2r - max(tp1f, tp1br)
let gap_s = tp1r - max(tp2f, tp2br)
let gap_ns = min(gap_h, gap_s) * 1e9
let gap_max_ns = max(gap_h, gap_s) * 1e9
let p1e_lead_ns = (tp1f - tp1ef) * 1e9
let hold_after_p2_ns = (thr - tp2r) * 1e9
let hold_before_p2_ns = (tp2f - max(thf, thbr)) * 1e9
let clk_to_p2_ns = (tp2r - tclkf) * 1e9
let edge_max_ns = emax * 1e9
let idd_ua = -idd * 1e6
if (tp2r < tclkf) | (tp2f < tp2r) | (tp1r < tp2f) | (ok = 0)
  echo "clkgen: phase order wrong or a crossing missing"
  quit 1
end
print gap_ns gap_max_ns p1e_lead_ns hold_after_p2_ns hold_before_p2_ns clk_to_p2_ns edge_max_ns idd_ua
print group_inside_ns group_p1e_lead_ns select_after_p2_ns select_glitch_pct
.endc
.end
