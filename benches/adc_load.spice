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

* bench current with a real compliance
* 5 uA that falls to zero as the pin nears the supply, so it never drives the pin past the rails
.subckt ibias_source SUP PIN
bsrc SUP PIN i = 5u*tanh(max(v(SUP)-v(PIN),0)/0.05)
.ends ibias_source
