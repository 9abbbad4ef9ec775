* hoksa_sc switch on-resistance, off leakage and S3 supply charge
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* supply
vsup sup 0 {vdd}
rsup sup vdd 1

* every instance at gain 1: groups B and C unused, their switches off and their plates tied to X

* on-resistance instance: every switch closed
* S1 and S2 carry one current from VIN to VCM through B, read at B
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vlev lev 0 0.8
vdin vin lev 1m
vdcm lev vcm 1m
vdx x lev 1m
vout out lev 0
xon vdd 0 vin vcm x out p1 p1b p1e p1eb p2 p2b
+ 0 vdd 0 0 vdd 0 0 vdd 0 vdd hoksa_sc

* leakage instance: every switch open, X at VCM, OUT swept
vq0 q0 0 0
vqd qd 0 {vdd}
vlx lx 0 0.8
vlin lin 0 0.8
vlcm lcm 0 0.8
vlout lout lev 0
xoff vdd 0 lin lcm lx lout q0 qd q0 qd q0 qd
+ 0 vdd 0 0 vdd 0 0 vdd 0 vdd hoksa_sc

* injection instances at vdd - 0.1 and vdd + 0.1
* S3 opens with X floating on C_S and C_F, B and OUT driven
vsa sa 0 {vdd-0.1}
vsb sb 0 {vdd+0.1}
via ina 0 1.0
vib inb 0 1.0
vca cma 0 0.8
vcb cmb 0 0.8
voa oa 0 0.8
vob ob 0 0.8
vea ea 0 pwl(0 {vdd-0.1} 10n {vdd-0.1} 11n 0)
veab eab 0 pwl(0 0 10n 0 11n {vdd-0.1})
veb eb 0 pwl(0 {vdd+0.1} 10n {vdd+0.1} 11n 0)
vebb ebb 0 pwl(0 0 10n 0 11n {vdd+0.1})
xqa sa 0 ina cma xa oa sa 0 ea eab 0 sa
+ 0 sa 0 0 sa 0 0 sa 0 sa hoksa_sc
xqb sb 0 inb cmb xb ob sb 0 eb ebb 0 sb
+ 0 sb 0 0 sb 0 0 sb 0 sb hoksa_sc

.control
set num_threads=1
set failed = 0

* sweep the signal level
dc vlev 0.4 1.2 0.4
let ion = -i(vdin)
let r1 = (v(vin) - v(xon.b)) / ion / 1e3
let r2 = (v(xon.b) - v(vcm)) / ion / 1e3
let r3 = (v(x) - v(out)) / (-i(vdx)) / 1e3
let leak = abs(i(vlx)) * 1e9
if length(r1) <> 3
  echo "dc sweep incomplete"
  quit 1
end

* print each point and the worst
let s1max = vecmax(r1)
let s2max = vecmax(r2)
let s3max = vecmax(r3)
let leakmax = vecmax(leak)
let droop = leakmax * 1e-9 * 500e-9 / 1e-12 * 1e3
let s1_ron_0v4 = r1[0]
echo "s1_ron_0v4_kohm = $&s1_ron_0v4"
let s1_ron_0v8 = r1[1]
echo "s1_ron_0v8_kohm = $&s1_ron_0v8"
let s1_ron_1v2 = r1[2]
echo "s1_ron_1v2_kohm = $&s1_ron_1v2"
let s2_ron_0v4 = r2[0]
echo "s2_ron_0v4_kohm = $&s2_ron_0v4"
let s2_ron_0v8 = r2[1]
echo "s2_ron_0v8_kohm = $&s2_ron_0v8"
let s2_ron_1v2 = r2[2]
echo "s2_ron_1v2_kohm = $&s2_ron_1v2"
let s3_ron_0v4 = r3[0]
echo "s3_ron_0v4_kohm = $&s3_ron_0v4"
let s3_ron_0v8 = r3[1]
echo "s3_ron_0v8_kohm = $&s3_ron_0v8"
let s3_ron_1v2 = r3[2]
echo "s3_ron_1v2_kohm = $&s3_ron_1v2"
echo "s1_ron_max_kohm = $&s1max"
echo "s2_ron_max_kohm = $&s2max"
echo "s3_ron_max_kohm = $&s3max"
* X leakage with OUT at 0.4, 0.8, 1.2 V; droop over a 500 ns hold on C_F
echo "x_leak_max_na = $&leakmax"
echo "x_droop_hold_mv = $&droop"

* open S3 at two supplies
tran 0.05n 60n
linearize v(xa) v(xb)
if length(v(xa)) <> 1201
  echo "injection transient incomplete"
  quit 1
end
let xa0 = v(xa)[180]
let xa1 = v(xa)[1000]
let xb0 = v(xb)[180]
let xb1 = v(xb)[1000]
let dxa = xa1 - xa0
let dxb = xb1 - xb0
let sens = abs(dxb - dxa) / 0.2
let sensdb = 20 * log10(sens)
let stepmv = dxa * 1e3
echo "s3_step_mv = $&stepmv"
echo "s3_inj_supply_db = $&sensdb"
quit 0
.endc
.end
