settle: full-scale steps to 0.4 mV, timed from CLK falling at the pin

.include $ROOT/cells/hoksa.spice
.include $ROOT/cells/hoksa_seq.spice
.include $ROOT/cells/hoksa_ota.spice
.include $ROOT/cells/hoksa_bias.spice
.include $ROOT/cells/hoksa_sc.spice
.include $ROOT/cells/hoksa_clkgen.spice
.include $ROOT/benches/adc_load.spice

* step levels, swapped between the two runs
.param vstep=1.2 vopp=0.4

* supply and references
vsup sup 0 {vdd}
rsup sup vdd 1
vcm vcm_src 0 0.8
rcm vcm_src vcm 500
xib sup ibias ibias_source

* RST_N high at 0.05 us, EN at 0.1 us; CLK rises at 0.15, 1.15 and 2.15 us, where the sequencer's
* RUN rises, 2.05 us after EN, the least that the sequencer gives the bias; holds start at 2.65, 3.65
* and 4.65 us, the last one stretched to 2.1 us; READY rises with the second. (0.85 us shorter than
* a warm-up from EN at 0.4 us: the same settling, design notes, "CI time".)
vrst rst_n 0 pwl(0 0 0.05u 0 0.052u {vdd})
ven en 0 pwl(0 0 0.1u 0 0.102u {vdd})
vclk clk_src 0 pwl(0 0 0.15u 0 0.152u {vdd} 0.65u {vdd} 0.652u 0
+ 1.15u 0 1.152u {vdd} 1.65u {vdd} 1.652u 0 2.15u 0 2.152u {vdd} 2.65u {vdd} 2.652u 0
+ 3.15u 0 3.152u {vdd} 3.65u {vdd} 3.652u 0 4.15u 0 4.152u {vdd} 4.65u {vdd} 4.652u 0 6.75u 0 6.752u {vdd})
rclk clk_src clk 100

* the opposite level before, the step level in the sample phase before the stretched hold
* VIN = VCM + (OUT - VCM) / gain: the same output step at every gain
vvin vin_src 0 pwl(0 {0.8 + (vopp - 0.8)/gain} 3.85u {0.8 + (vopp - 0.8)/gain} 3.86u {0.8 + (vstep - 0.8)/gain})
rvin vin_src vin 1k

* ADC precharged to the opposite full scale
vpre vpre 0 {vopp}
* precharge only in the three sample phases before the holds, never in the stretched hold
vpr pre 0 pwl(0 0 2.25u 0 2.252u {vdd} 2.55u {vdd} 2.552u 0 3.25u 0 3.252u {vdd} 3.55u {vdd} 3.552u 0
+ 4.25u 0 4.252u {vdd} 4.55u {vdd} 4.552u 0)
vprb preb 0 pwl(0 {vdd} 2.25u {vdd} 2.252u 0 2.55u 0 2.552u {vdd} 3.25u {vdd} 3.252u 0 3.55u 0 3.552u {vdd}
+ 4.25u {vdd} 4.252u 0 4.55u 0 4.552u {vdd})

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
set wr_singlescale
set wr_vecnames
save v(clk) v(hold) v(out) v(adc) v(vin) v(ready)

* rising step
* largest step 5 ns (2 ns read the same figures with a third more time points: design notes, "CI time
* at the gains"); the tolerances above set the step where it matters
tran 0.5n 6.85u 0 5n
wrdata settle_rise.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready)

* falling step
alterparam vstep=0.4
alterparam vopp=1.2
reset
tran 0.5n 6.85u 0 5n
wrdata settle_fall.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready)
.endc
.end
