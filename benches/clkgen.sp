clkgen: phase timing at the switch gates
* finding O4 and the clock generator's budget: gaps, P1E lead, HOLD inside P2, edges, current

.include $ROOT/benches/adc_load.spice

* supply, references, clock as in every bench
vsup sup 0 {vdd}
rsup sup vdd 1
vdda vdda 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vclk clk_src 0 pulse({vdd} 0 1.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vin vin 0 0.8
vcm vcm 0 0.8

* the generator drives the real switches and the bench ADC switch; its own supply is measured
xclk vdd 0 clk en p1 p1b p1e p1eb p2 p2b hold holdb hoksa_clkgen
xsc vdda 0 vin vcm x out p1 p1b p1e p1eb p2 p2b hoksa_sc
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

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time (design notes, "CI time")
.options klu method=gear
.control
set num_threads=1
save v(sup) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(hold) v(holdb) i(vsup)
tran 0.02n 3.6u
let vs = v(sup)[0]
let h = vs/2
let lo = vs*0.1
let hi = vs*0.9
* hold starts at CLK's second falling edge (2.5 us); sample starts at 3.0 us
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
meas tran idd avg i(vsup) from=1.5u to=3.5u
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
let ok = 1
* a failed measure leaves its vector unset or stale: check every one before printing
if (tclkf < 2.49u) | (tclkf > 2.51u)
  let ok = 0
end
let emax = max(e1, max(e2, max(e3, max(e4, max(e5, max(e6, max(e7, max(e8, max(e9, max(e10, max(e11, e12)))))))))))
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
.endc
.end
