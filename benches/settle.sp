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

* RST_N high at 0.2 us, EN at 0.4 us; CLK rises at 1, 2 and 3 us, where the sequencer's RUN rises;
* holds start at 3.5, 4.5 and 5.5 us, the last one stretched to 2.1 us; READY rises with the second
vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
ven en 0 pwl(0 0 0.4u 0 0.402u {vdd})
vclk clk_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0
+ 2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0 3u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0
+ 4u 0 4.002u {vdd} 4.5u {vdd} 4.502u 0 5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0 7.6u 0 7.602u {vdd})
rclk clk_src clk 100

* the opposite level before, the step level in the sample phase before the stretched hold
vvin vin_src 0 pwl(0 {vopp} 4.7u {vopp} 4.71u {vstep})
rvin vin_src vin 1k

* ADC precharged to the opposite full scale
vpre vpre 0 {vopp}
* precharge only in the three sample phases before the holds, never in the stretched hold
vpr pre 0 pwl(0 0 3.1u 0 3.102u {vdd} 3.4u {vdd} 3.402u 0 4.1u 0 4.102u {vdd} 4.4u {vdd} 4.402u 0
+ 5.1u 0 5.102u {vdd} 5.4u {vdd} 5.402u 0)
vprb preb 0 pwl(0 {vdd} 3.1u {vdd} 3.102u 0 3.4u 0 3.402u {vdd} 4.1u {vdd} 4.102u 0 4.4u 0 4.402u {vdd}
+ 5.1u {vdd} 5.102u 0 5.4u 0 5.402u {vdd})

xdut vdd 0 vin vcm ibias clk en rst_n out hold holdb ready hoksa
xadc vdd 0 out hold holdb pre preb vpre adc adc_load

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time (design notes, "CI time")
.options klu reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(hold) v(out) v(adc) v(vin) v(ready)

* rising step
* largest step 2 ns: the tolerances above set the step where it matters
tran 0.5n 7.7u 0 2n
wrdata settle_rise.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready)

* falling step
alterparam vstep=0.4
alterparam vopp=1.2
reset
tran 0.5n 7.7u 0 2n
wrdata settle_fall.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready)
.endc
.end
