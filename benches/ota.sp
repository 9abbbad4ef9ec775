ota: open-loop gain at the swing ends and systematic offset (findings B2 and O3)

.include $ROOT/benches/adc_load.spice

* one OTA with its bias, INP at VCM = 0.8 V as in the circuit, OUT held at LEVEL by a DC loop:
* INN follows OUT shifted by 0.8 - LEVEL through 1 Gohm, and the AC source drives INN through 1 F,
* so v(out)/v(inn) is the open-loop gain at that output level; the OTA's VDD pin through VIOTA
.subckt otaslice SUP OUT INN LEVEL=0.8
rsup SUP vdd 1
xib SUP ibias ibias_source
ven en 0 {vdd}
vinp inp 0 0.8
viota vdd vdda 0
xbias vdd 0 ibias en nbias ncas pcas hoksa_bias
xota vdda 0 inp INN OUT nbias ncas pcas hoksa_ota
eloop fb 0 OUT 0 1
vshift sh fb {0.8 - LEVEL}
rloop sh INN 1g noisy=0
cac INN ac 1
vac ac 0 dc 0 ac 1
* the hold phase's load at OUT: C_L, C_F (1 - beta), the ADC and wires, about 6.7 pF
cl OUT 0 6.7p
.ends otaslice

* the same OTA slewing, OUT held at VCM, INN 0.8 V off INP: the whole tail current flows in one
* side. INN low (DIR = -1): OUT sources the output mirror's copy, 2 B I_b, and the VSS pin carries
* the tail alone. INN high (DIR = 1): OUT sinks the inner mirror's copy through the NMOS mirror,
* and the VDD pin carries the tail plus that copy
.subckt slewslice SUP DIR=1
rsup SUP vdd 1
xib SUP ibias ibias_source
ven en 0 {vdd}
vinp inp 0 0.8
vinn inn 0 {0.8 + 0.8 * DIR}
vout out 0 0.8
vdda vdd vdda 0
vssa vssa 0 0
xbias vdd 0 ibias en nbias ncas pcas hoksa_bias
xota vdda vssa inp inn out nbias ncas pcas hoksa_ota
.ends slewslice

vsup sup 0 {vdd}
xlo sup olo ilo otaslice level=0.4
xmid sup omid imid otaslice level=0.8
xhi sup ohi ihi otaslice level=1.2
xsrc sup slewslice dir=-1
xsnk sup slewslice dir=1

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
* mirror gain from pin currents of the slewing OTA: OUT carries B times the tail current
let iota_ua = i(v.xmid.viota) * 1e6
let isource_ua = i(v.xsrc.vout) * 1e6
let tail_source_ua = i(v.xsrc.vssa) * 1e6
let isink_ua = -i(v.xsnk.vout) * 1e6
let tail_sink_ua = i(v.xsnk.vdda) * 1e6 - isink_ua
if tail_source_ua le 0 or isource_ua le 0 or tail_sink_ua le 0 or isink_ua le 0
  echo "ota: no tail or slew current"
  quit 1
end
let gain_source = isource_ua / tail_source_ua
let gain_sink = isink_ua / tail_sink_ua
let mirror_gain_low = min(gain_source, gain_sink)
let mirror_gain_high = max(gain_source, gain_sink)
print iota_ua isource_ua isink_ua tail_source_ua tail_sink_ua gain_source gain_sink
print mirror_gain_low mirror_gain_high
* output stack V_DS at the ends, from the labelled nets s6 and s8
let vds_m8_lo_mv = v(xlo.xota.s8) * 1e3
let vds_m8c_lo_mv = (v(olo) - v(xlo.xota.s8)) * 1e3
let vsd_m6_hi_mv = (v(xhi.vdd) - v(xhi.xota.s6)) * 1e3
let vsd_m6c_hi_mv = (v(xhi.xota.s6) - v(ohi)) * 1e3
print sys_offset_mv sys_offset_abs_mv vds_m8_lo_mv vds_m8c_lo_mv vsd_m6_hi_mv vsd_m6c_hi_mv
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
