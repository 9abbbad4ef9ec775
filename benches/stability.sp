stability: loop gain at the OTA output by double injection, hold and sample phases

.include $ROOT/benches/adc_load.spice

* gain: 1 unless a row sets the parameter; group B is used at gains 2 and 4, group C at 4
.param gain=1
.param gsb={gain > 1.5 ? 1 : 0}
.param gsc={gain > 3 ? 1 : 0}

* one amplifier slice built from the leaf cells with static phases
* OO is the OTA's output pin, OUT the net it drives, so a loop probe can sit between them
.subckt slice SUP VIN_SRC VCM_SRC EN P1 P1B P1E P1EB P2 P2B HOLD HOLDB PRE PREB VPRE X OO OUT ADC
* supply through 1 ohm, VCM through 500 ohm (a buffered reference), VIN through 1 kohm
rsup SUP vdd 1
rcm VCM_SRC vcm 500
rvin VIN_SRC vin 1k
* 5 uA bias current with a real compliance
xib SUP ibias ibias_source
xbias vdd 0 ibias EN nbias ncas pcas hoksa_bias
xota vdd 0 vcm X OO nbias ncas pcas hoksa_ota
xsc vdd 0 vin vcm X OUT P1 P1B P1E P1EB P2 P2B pb1 pb1b pb2 pb2b pc1 pc1b pc2 pc2b gb gbn gc gcn
+ hoksa_sc
* the groups' phases and selects at the deck's gain, as the clock generator gives them: a used
* group's phases are its parents', an unused group's switches are off and its plate tied to X
bpb1 pb1 0 v = {gsb} * v(P1)
bpb1b pb1b 0 v = {gsb} * v(P1B) + (1 - {gsb}) * v(vdd)
bpb2 pb2 0 v = {gsb} * v(P2)
bpb2b pb2b 0 v = {gsb} * v(P2B) + (1 - {gsb}) * v(vdd)
bpc1 pc1 0 v = {gsc} * v(P1)
bpc1b pc1b 0 v = {gsc} * v(P1B) + (1 - {gsc}) * v(vdd)
bpc2 pc2 0 v = {gsc} * v(P2)
bpc2b pc2b 0 v = {gsc} * v(P2B) + (1 - {gsc}) * v(vdd)
bgb gb 0 v = {gsb} * v(vdd)
bgbn gbn 0 v = (1 - {gsb}) * v(vdd)
bgc gc 0 v = {gsc} * v(vdd)
bgcn gcn 0 v = (1 - {gsc}) * v(vdd)
xadc vdd 0 OUT HOLD HOLDB PRE PREB VPRE ADC adc_load
* wires between the blocks, as in cells/hoksa.spice: bias lines 60 um, X 30 um
cw_nbias nbias 0 6f
cw_ncas ncas 0 6f
cw_pcas pcas 0 6f
cw_x X 0 3f
.ends slice

* references: the phase levels stand for the clock generator's outputs
vsup sup 0 {vdd}
vhi hi 0 {vdd}
vcm vcm_src 0 0.8
vvin vin_src 0 {0.8 + (1.0 - 0.8)/gain}
vpre vpre 0 0.4

* hold: P2 on, P1 and P1E off, ADC switch on, precharge off
xh sup vin_src vcm_src hi 0 hi 0 hi hi 0 hi 0 0 hi vpre xh oh outh adch slice
* bench-only DC path for X (finding O1): 1 Gohm across C_F, noiseless
rdch xh outh 1g noisy=0
* loop probe: voltage injection in series from the OTA pin, current injection into the pin
vih oh outh dc 0 ac 0
iih 0 oh dc 0 ac 0

* sample: P1 and P1E on, P2 off, unity gain through S3; ADC switch off, precharge on as in the real sample phase
xs sup vin_src vcm_src hi hi 0 hi 0 0 hi 0 hi hi 0 vpre xs os outs adcs slice
vis os outs dc 0 ac 0
iis 0 os dc 0 ac 0

* leakage probe: the hold slice with X and OUT held at VCM; the current that X draws,
* times the 1 Gohm, is where OUT must sit above VCM in the hold slice
xl sup vin_src vcm_src hi 0 hi 0 hi hi 0 hi 0 0 hi vpre xl outl outl adcl slice
vxl xl 0 0.8
voutl outl 0 0.8

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
op
if length(v(outh)) <> 1
  echo "stability: operating point failed"
  quit 1
end

* operating point (finding O1): OUT within 20 mV of VCM plus the leakage drop on the 1 Gohm,
* X within 20 mV of VCM; saturation is judged below by the loop gain at 1 Hz
let op_out_err_mv = (v(outh) - v(xh.vcm)) * 1e3
let leak_x_pa = -i(vxl) * 1e12
* drop on the 1 Gohm DC path: 1 mV per pA
let op_leak_drop_mv = leak_x_pa * 1e-12 * 1e9 * 1e3
let op_out_resid_mv = op_out_err_mv - op_leak_drop_mv
let op_x_err_mv = (v(xh) - v(xh.vcm)) * 1e3
let op_sample_out_err_mv = (v(outs) - v(xs.vcm)) * 1e3
* output stack V_DS from the labelled nets s6 and s8, printed only
let vsd_m6_mv = (v(xh.vdd) - v(xh.xota.s6)) * 1e3
let vsd_m6c_mv = (v(xh.xota.s6) - v(outh)) * 1e3
let vds_m8c_mv = (v(outh) - v(xh.xota.s8)) * 1e3
let vds_m8_mv = v(xh.xota.s8) * 1e3
echo "op_out_err_mv = $&op_out_err_mv"
echo "leak_x_pa = $&leak_x_pa"
echo "op_out_resid_mv = $&op_out_resid_mv"
echo "op_x_err_mv = $&op_x_err_mv"
echo "op_sample_out_err_mv = $&op_sample_out_err_mv"
echo "vsd_m6_mv = $&vsd_m6_mv"
echo "vsd_m6c_mv = $&vsd_m6c_mv"
echo "vds_m8c_mv = $&vds_m8c_mv"
echo "vds_m8_mv = $&vds_m8_mv"
* operating-point figures the project rows judge (finding O1)
let op_hold_mv = max(abs(op_out_resid_mv), abs(op_x_err_mv))
let op_sample_mv = abs(op_sample_out_err_mv)
echo "op_hold_mv = $&op_hold_mv"
echo "op_sample_mv = $&op_sample_mv"
let opbad = 0
if abs(op_out_resid_mv) > 20 or abs(op_x_err_mv) > 20
  echo "stability: hold OUT or X is off its target by more than 20 mV"
  let opbad = 1
end
if abs(op_sample_out_err_mv) > 20
  echo "stability: sample OUT is off its target by more than 20 mV"
  let opbad = 1
end
* a wrong operating point prints no phase margin: the margin rows then fail as unmeasured
if opbad > 0
  echo "stability: no phase margin on a wrong operating point"
  quit 0
end

* double injection: voltage first, then current, in both slices at once
alter vih acmag = 1
alter vis acmag = 1
ac dec 50 1 10g
alter vih acmag = 0
alter vis acmag = 0
alter iih acmag = 1
alter iis acmag = 1
ac dec 50 1 10g

* loop gain T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)), V at the pin, I through the series source
let th = -1 / (1 - 1 / (2 * (ac1.i(vih) * ac2.v(oh) - ac1.v(oh) * ac2.i(vih)) + ac1.v(oh) + ac2.i(vih)))
let ts = -1 / (1 - 1 / (2 * (ac1.i(vis) * ac2.v(os) - ac1.v(os) * ac2.i(vis)) + ac1.v(os) + ac2.i(vis)))
let th_db = db(th)
let ts_db = db(ts)
let th_ph = 180 / pi * cph(th)
let ts_ph = 180 / pi * cph(ts)
let fr = real(frequency)
* loop gains at 1 kHz, printed by meas
let loop_1k_hold_db = -1000
let loop_1k_sample_db = -1000
meas ac loop_1k_hold_db find th_db at=1k
meas ac loop_1k_sample_db find ts_db at=1k

* saturation (finding O1): at 1 Hz the 1 Gohm closes the hold loop with beta near 1, so both loop
* gains are the OTA's DC gain at its operating point; a device out of saturation takes it below the
* gain budget's 73 dB (1/(beta A) <= 0.05 %), and the margins are then not printed
let op_gain_hold_db = th_db[0]
let op_gain_sample_db = ts_db[0]
let op_gain_db = min(op_gain_hold_db, op_gain_sample_db)
echo "op_gain_hold_db = $&op_gain_hold_db"
echo "op_gain_sample_db = $&op_gain_sample_db"
echo "op_gain_db = $&op_gain_db"
if op_gain_db < 73
  echo "stability: the OTA's DC gain is under 73 dB, so a device is out of saturation"
  quit 0
end

* unity-gain crossings; a missing one fails the bench (a failed meas keeps an old value)
let ugf_h = -1
let ugf_s = -1
meas ac ugf_h when th_db=0 fall=1
meas ac ugf_s when ts_db=0 fall=1
if ugf_h <= 0 or ugf_s <= 0
  echo "stability: a loop gain never crosses 0 dB"
  quit 1
end
let ph_h = -1000
let ph_s = -1000
meas ac ph_h find th_ph at=$&ugf_h
meas ac ph_s find ts_ph at=$&ugf_s
if ph_h < -999 or ph_s < -999
  echo "stability: no phase at a crossing"
  quit 1
end
let pm_hold_deg = 180 + ph_h
let pm_sample_deg = 180 + ph_s
let ugf_hold_mhz = ugf_h / 1e6
let ugf_sample_mhz = ugf_s / 1e6
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_sample_deg = $&pm_sample_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "ugf_sample_mhz = $&ugf_sample_mhz"
quit 0
.endc
.end
