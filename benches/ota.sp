ota: open-loop gain at the swing ends and systematic offset (findings B2 and O3)

.include $ROOT/benches/adc_load.spice

* one OTA with its bias, INP at VCM = 0.8 V as in the circuit, OUT held at LEVEL by a DC loop:
* INN follows OUT shifted by 0.8 - LEVEL through 1 Gohm, and the AC source drives INN through 1 F,
* so v(out)/v(inn) is the open-loop gain at that output level
.subckt otaslice SUP OUT INN LEVEL=0.8
rsup SUP vdd 1
xib SUP ibias ibias_source
ven en 0 {vdd}
vinp inp 0 0.8
xbias vdd 0 ibias en nbias ncas pcas hoksa_bias
xota vdd 0 inp INN OUT nbias ncas pcas hoksa_ota
eloop fb 0 OUT 0 1
vshift sh fb {0.8 - LEVEL}
rloop sh INN 1g noisy=0
cac INN ac 1
vac ac 0 dc 0 ac 1
* the hold phase's load at OUT: C_L, C_F (1 - beta), the ADC and wires, about 3.3 pF
cl OUT 0 3.3p
.ends otaslice

vsup sup 0 {vdd}
xlo sup olo ilo otaslice level=0.4
xmid sup omid imid otaslice level=0.8
xhi sup ohi ihi otaslice level=1.2

.control
set num_threads=1
op
let vs = v(sup)
* operating point: each OUT at its level within 20 mV, else the gain is not read on a working OTA
let elo = abs(v(olo) - 0.4)
let emid = abs(v(omid) - 0.8)
let ehi = abs(v(ohi) - 1.2)
if (elo gt 0.02) or (emid gt 0.02) or (ehi gt 0.02)
  echo "ota: an output is off its level by more than 20 mV"
  quit 1
end
* systematic offset: INN - INP with OUT at 0.8 V
let sys_offset_mv = (v(imid) - 0.8) * 1e3
let sys_offset_abs_mv = abs(sys_offset_mv)
* output stack margins at the ends: V_DS - V_dsat of the mirror and cascode devices (abs: a PMOS's vdsat sign varies by model)
let m8_lo_mv = (v(xlo.xota.s8) - @m.xlo.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m8c_lo_mv = (v(olo) - v(xlo.xota.s8) - @m.xlo.xota.xm8c.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m6_hi_mv = (v(xhi.vdd) - v(xhi.xota.s6) - abs(@m.xhi.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m6c_hi_mv = (v(xhi.xota.s6) - v(ohi) - abs(@m.xhi.xota.xm6c.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print sys_offset_mv sys_offset_abs_mv m8_lo_mv m8c_lo_mv m6_hi_mv m6c_hi_mv
let m6_vdsat_mv = @m.xhi.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat] * 1e3
print m6_vdsat_mv
ac dec 20 10 1g
let glo = db(v(olo) / v(ilo))
let gmid = db(v(omid) / v(imid))
let ghi = db(v(ohi) / v(ihi))
meas ac gain_0v4_db find glo at=100
meas ac gain_0v8_db find gmid at=100
meas ac gain_1v2_db find ghi at=100
if (gain_0v4_db lt 1) or (gain_0v8_db lt 1) or (gain_1v2_db lt 1)
  echo "ota: a gain measure failed"
  quit 1
end
let gain_ends_db = min(gain_0v4_db, gain_1v2_db)
print gain_ends_db
.endc
.end
