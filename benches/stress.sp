stress: the OTA's mirror gain on the layout's per-finger netlist, with the drawn diffusion-edge distances

.include $ROOT/benches/adc_load.spice
* one instance a drawn finger with its sa and sb (make layout writes it); signoff's extraction has none
.include $ROOT/build/layout/hoksa_ota_fingers.spice

* the OTA slewing as in the ota bench, OUT held at VCM, INN 0.8 V off INP: DIR = -1 sources the
* output mirror's copy at OUT with the tail alone in the VSS pin; DIR = 1 sinks the inner mirror's
* copy through the NMOS mirror, the VDD pin carrying the tail plus that copy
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
xota vdda vssa inp inn out nbias ncas pcas hoksa_ota_fingers
.ends slewslice

* the same OTA in unity gain through 1 Gohm at INP = 0.8 V, for the systematic offset
.subckt offslice SUP OUT INN
rsup SUP vdd 1
xib SUP ibias ibias_source
ven en 0 {vdd}
vinp inp 0 0.8
xbias vdd 0 ibias en nbias ncas pcas hoksa_bias
xota vdd 0 inp INN OUT nbias ncas pcas hoksa_ota_fingers
eloop fb 0 OUT 0 1
rloop fb INN 1g noisy=0
cl OUT 0 6.7p
.ends offslice

vsup sup 0 {vdd}
xsrc sup slewslice dir=-1
xsnk sup slewslice dir=1
xmid sup omid imid offslice

.control
set num_threads=1
op
* mirror gain from pin currents, as the ota bench reads it
let isource_ua = i(v.xsrc.vout) * 1e6
let tail_source_ua = i(v.xsrc.vssa) * 1e6
let isink_ua = -i(v.xsnk.vout) * 1e6
let tail_sink_ua = i(v.xsnk.vdda) * 1e6 - isink_ua
if tail_source_ua le 0 or isource_ua le 0 or tail_sink_ua le 0 or isink_ua le 0
  echo "stress: no tail or slew current"
  quit 1
end
let gain_source = isource_ua / tail_source_ua
let gain_sink = isink_ua / tail_sink_ua
let mirror_gain_low = min(gain_source, gain_sink)
let mirror_gain_high = max(gain_source, gain_sink)
* systematic input offset at OUT = 0.8 V
let sys_offset_mv = (v(imid) - 0.8) * 1e3
print isource_ua isink_ua tail_source_ua tail_sink_ua gain_source gain_sink
print mirror_gain_low mirror_gain_high sys_offset_mv
.endc
.end
