* bench ADC load and bias source

* ADC sampling switch, 0.5 pF capacitor and its precharge
* low-threshold TGs, as the IP's own, so that mid-rail conducts at ss_cold
.subckt adc_load VDD VSS OUT HOLD HOLDB PRE PREB VPRE ADC
xtn OUT HOLD ADC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp OUT HOLDB ADC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpn VPRE PRE ADC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp VPRE PREB ADC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.5 pF: (w + 0.15)^2 at 2 fF/um2
xcadc ADC VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends adc_load

* bench current as a host makes it: a PMOS cascode current source from the bench supply
* an ideal 5 uA reference into a self-biased cascode stack (lower 8/4, upper 32/1, both gates on
* the upper one's drain), copied 1:1 by a stack of the same sizes to the pin; both sit in weak
* inversion, so the copy stays within 0.5 % of its current with the pin 0.4 V under SUP at every
* corner (bias bench); the reference branch runs from a copy of SUP's voltage, so that the bench's
* supply current counts the pin's 5 uA, as the IP draws it, and not the host's reference
.subckt ibias_source SUP PIN
eref ref 0 SUP 0 1
iref g 0 5u
xr1 r1 g ref ref sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2 g g r1 ref sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xo1 o1 g SUP SUP sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo2 PIN g o1 SUP sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends ibias_source
