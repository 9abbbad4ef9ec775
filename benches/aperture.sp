aperture: sampling instant, CLK falling at the pin to the effective sample, on a rising and a falling ramp

.include $ROOT/cells/hoksa.spice
.include $ROOT/cells/hoksa_seq.spice
.include $ROOT/cells/hoksa_ota.spice
.include $ROOT/cells/hoksa_bias.spice
.include $ROOT/cells/hoksa_sc.spice
.include $ROOT/cells/hoksa_clkgen.spice
.include $ROOT/benches/adc_load.spice

* input slope, V/s: 25 mV/us is the steepest slope of a 10 kHz full-scale sine, 2 pi 10 kHz 0.4 V;
* 10 and 100 mV/us read the same delay within 0.1 ns (design notes, "Sampling instant")
.param slope=25e3

* supply and references
vsup sup 0 {vdd}
rsup sup vdd 1
vcm vcm_src 0 0.8
rcm vcm_src vcm 500
xib sup ibias ibias_source

* RST_N high at 0.2 us, EN at 0.4 us; CLK rises at 1, 2 and 3 us, where the sequencer's RUN rises:
* hold j starts at 3.5 + j us, and READY rises with hold 1
vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
ven en 0 pwl(0 0 0.4u 0 0.402u {vdd})
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100

* a triangle about VCM: it rises through 0.8 V as hold 1 starts (4.5 us) and falls through it as
* hold 2 starts (5.5 us), so the offset and the gain error are the same on both samples and cancel;
* each ramp starts 0.5 us before its sampling instant, 18 times the longest lag (27.5 ns at ss_cold)
vvin vin_src 0 pwl(0 {0.8 - slope * 0.5u} 4u {0.8 - slope * 0.5u} 5u {0.8 + slope * 0.5u}
+ 6.1u {0.8 - slope * 0.6u})
rvin vin_src vin 1k

* ADC precharged in each sample phase, to one level for both samples: its kick on OUT, and what is
* left of it when OUT is read, is then the same on both and cancels with the offset
vpre vpre 0 0.4
vpr pre 0 pulse(0 {vdd} 3.1u 2n 2n 0.3u 1u)
vprb preb 0 pulse({vdd} 0 3.1u 2n 2n 0.3u 1u)

* gain: 1 unless a row sets the parameter; GAIN1 GAIN0 = 00, 01, 10 for gains 1, 2, 4
.param gain=1
vgain0 gain0 0 {gain==2 ? vdd : 0}
vgain1 gain1 0 {gain==4 ? vdd : 0}
xdut vdd 0 vin vcm ibias clk en rst_n gain0 gain1 out hold holdb ready hoksa
xadc vdd 0 out hold holdb pre preb vpre adc adc_load

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time (design notes, "CI time")
.options klu reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
* S3's gates, P1E and P1EB, read at the switch network's pins
save v(clk) v(hold) v(out) v(adc) v(vin) v(ready) v(xdut.p1e) v(xdut.p1eb)
* largest step 5 ns (2 ns read the same figures with a third more time points: design notes, "CI time
* at the gains"); the tolerances above set the step where it matters; the run ends once the
* second sample is in the ADC, at 6.1 us: 23 to 25 s of ngspice a corner with the OTA and bias extracted
tran 0.5n 6.1u 0 5n
set wr_singlescale
set wr_vecnames
wrdata aperture.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready) v(xdut.p1e) v(xdut.p1eb)
.endc
.end
