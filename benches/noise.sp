noise: output noise on the ADC capacitor, hold and sample phases, at the corner's temperature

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
* VCM carries the AC unit that .noise refers its input noise to
vsup sup 0 {vdd}
vhi hi 0 {vdd}
vcm vcm_src 0 dc 0.8 ac 1
vvin vin_src 0 {0.8 + (1.0 - 0.8)/gain}
vpre vpre 0 0.4

* hold: P2 on, P1 and P1E off, ADC switch on, precharge off; noise read on the ADC capacitor
xh sup vin_src vcm_src hi 0 hi 0 hi hi 0 hi 0 0 hi vpre xh oh outh adch slice
* bench-only DC path for X (finding O1): 1 Gohm across C_F, noiseless
rdch xh outh 1g noisy=0
* loop probe for the saturation check, silent in the noise runs
vih oh outh dc 0 ac 0
iih 0 oh dc 0 ac 0

* sample: P1 and P1E on, P2 off, unity gain through S3; ADC switch off, precharge on
xs sup vin_src vcm_src hi hi 0 hi 0 0 hi 0 hi hi 0 vpre xs os outs adcs slice
vis os outs dc 0 ac 0
iis 0 os dc 0 ac 0

* charge that S3 freezes on X, reaching OUT over C_F in the hold phase:
* q = [C_S (v_X - v_B) + C_F (v_X - v_OUT) + C_X v_X] / C_F, a noiseless behavioural source
* C_S/C_F and C_X/C_F are measured below and set on vks and vkx before the noise runs
vks ks 0 dc 1
vkx kx 0 dc 0
* at gains 2 and 4 each used group's plate carries its own S1's noise, so C_S splits by units:
* 4 (A), 4 (B), 8 (C) of the used ones
.param nunits={4 + 4 * gsb + 8 * gsc}
bq q 0 v = v(ks) / {nunits} * (4 * (v(xs) - v(xs.xsc.b)) + {4 * gsb} * (v(xs) - v(xs.xsc.bb))
+ + {8 * gsc} * (v(xs) - v(xs.xsc.bc))) + v(xs) - v(outs) + v(kx) * v(xs)

* capacitance and leakage probe: the sample slice just after S3 opens (P1 on, P1E and P2 off)
* at DC, the current that X draws, times the 1 Gohm, is where OUT must sit above VCM in the hold slice
* X driven with B (through S1) and OUT bootstrapped reads C_X alone;
* OUT or VIN held instead adds C_F or C_S
xc sup vinc vcmc hi hi 0 0 hi 0 hi 0 hi hi 0 vpre xc outc outc adcc slice
* its own quiet VCM: the OTA sees X move against a still INP, as in the sample phase
vcmc vcmc 0 0.8
vxc xc 0 dc 0.8 ac 1
voutc outc 0 dc 0.8 ac 1
vinc vinc 0 dc 1.0 ac 1

* known answer: kT/C of 1 kohm on 1 pF, integrated the same way at the corner's temperature
vkat kat_in 0 dc 0 ac 1
rkat kat_in kat 1k
ckat kat 0 1p

* the sparse solver: KLU breaks .noise
.options sparse reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
op
if length(v(outh)) <> 1
  echo "noise: operating point failed"
  quit 1
end

* operating point (finding O1): OUT within 20 mV of VCM plus the leakage drop on the 1 Gohm,
* X within 20 mV of VCM; saturation is judged below by the loop gain at 1 Hz
let op_out_err_mv = (v(outh) - v(xh.vcm)) * 1e3
let leak_x_pa = -i(vxc) * 1e12
* drop on the 1 Gohm DC path: 1 mV per pA
let op_leak_drop_mv = leak_x_pa * 1e-12 * 1e9 * 1e3
let op_out_resid_mv = op_out_err_mv - op_leak_drop_mv
let op_x_err_mv = (v(xh) - v(xh.vcm)) * 1e3
let op_sample_out_err_mv = (v(outs) - v(xs.vcm)) * 1e3
echo "op_out_err_mv = $&op_out_err_mv"
echo "leak_x_pa = $&leak_x_pa"
echo "op_out_resid_mv = $&op_out_resid_mv"
echo "op_x_err_mv = $&op_x_err_mv"
echo "op_sample_out_err_mv = $&op_sample_out_err_mv"
let opbad = 0
if abs(op_out_resid_mv) > 20 or abs(op_x_err_mv) > 20
  echo "noise: hold OUT or X is off its target by more than 20 mV"
  let opbad = 1
end
if abs(op_sample_out_err_mv) > 20
  echo "noise: sample OUT is off its target by more than 20 mV"
  let opbad = 1
end
if opbad > 0
  quit 1
end

* capacitances at X, 100 kHz: C = -Im(i) / (2 pi f) of the source that drives X
ac lin 1 100k 100k
let cx = -imag(i(vxc)) / (2 * pi * real(frequency))
alter voutc acmag = 0
ac lin 1 100k 100k
let cxf = -imag(i(vxc)) / (2 * pi * real(frequency))
alter voutc acmag = 1
alter vinc acmag = 0
ac lin 1 100k 100k
let cxs = -imag(i(vxc)) / (2 * pi * real(frequency))
let cx_ff = ac1.cx * 1e15
let cf_ff = (ac2.cxf - ac1.cx) * 1e15
let cs_ff = (cxs - ac1.cx) * 1e15
if cx_ff <= 0 or cf_ff < 500 or cs_ff < 500
  echo "noise: capacitance probe failed"
  quit 1
end
let kx = cx_ff / cf_ff
let ks = cs_ff / cf_ff
echo "cx_ff = $&cx_ff"
echo "cf_ff = $&cf_ff"
echo "cs_ff = $&cs_ff"
alter vkx dc = $&kx
alter vks dc = $&ks

* saturation (finding O1): loop gain at 1 Hz by double injection, where the 1 Gohm closes the
* hold loop with beta near 1: the OTA's DC gain at its operating point, at least the gain
* budget's 73 dB unless a device is out of saturation; every other AC source is silenced for it
alter vcm acmag = 0
alter vxc acmag = 0
alter voutc acmag = 0
alter vinc acmag = 0
alter vih acmag = 1
alter vis acmag = 1
ac lin 1 1 1
set inject_v = $curplot
alter vih acmag = 0
alter vis acmag = 0
alter iih acmag = 1
alter iis acmag = 1
ac lin 1 1 1
set inject_i = $curplot
alter iih acmag = 0
alter iis acmag = 0
alter vcm acmag = 1
let th = -1 / (1 - 1 / (2 * ({$inject_v}.i(vih) * {$inject_i}.v(oh) - {$inject_v}.v(oh) * {$inject_i}.i(vih)) + {$inject_v}.v(oh) + {$inject_i}.i(vih)))
let ts = -1 / (1 - 1 / (2 * ({$inject_v}.i(vis) * {$inject_i}.v(os) - {$inject_v}.v(os) * {$inject_i}.i(vis)) + {$inject_v}.v(os) + {$inject_i}.i(vis)))
let op_gain_hold_db = db(th)
let op_gain_sample_db = db(ts)
echo "op_gain_hold_db = $&op_gain_hold_db"
echo "op_gain_sample_db = $&op_gain_sample_db"
if op_gain_hold_db < 73 or op_gain_sample_db < 73
  echo "noise: the OTA's DC gain is under 73 dB, so a device is out of saturation"
  quit 1
end

* hold: noise on the ADC capacitor, 1 kHz to 10 GHz, every generator listed (summary every point)
noise v(adch) vcm dec 20 1k 10g 1
if length(onoise_total) <> 1
  echo "noise: hold noise run failed"
  quit 1
end
let noise_hold_uv = onoise_total * 1e6
set hold_plot = $curplot
print all > noise_hold.txt

* sample: noise of the frozen charge, as it reaches OUT
noise v(q) vcm dec 20 1k 10g 1
if length(onoise_total) <> 1
  echo "noise: sample noise run failed"
  quit 1
end
let noise_frozen_uv = onoise_total * 1e6
set frozen_plot = $curplot
print all > noise_frozen.txt

* known answer, checked against the corner's temperature by the post script
noise v(kat) vkat dec 20 1k 10g
if length(onoise_total) <> 1
  echo "noise: known-answer run failed"
  quit 1
end
let kat_ktc_uv = onoise_total * 1e6
echo "kat_ktc_uv = $&kat_ktc_uv"

* the two add in power: they are sampled at different instants
let noise_hold_uv = {$hold_plot}.noise_hold_uv
let noise_frozen_uv = {$frozen_plot}.noise_frozen_uv
let total_uv = sqrt(noise_hold_uv^2 + noise_frozen_uv^2)
echo "noise_hold_uv = $&noise_hold_uv"
echo "noise_frozen_uv = $&noise_frozen_uv"
echo "total_uv = $&total_uv"
quit 0
.endc
.end
