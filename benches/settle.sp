settle: full-scale steps to 0.4 mV, timed from CLK falling at the pin

.include $ROOT/cells/hoksa.spice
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

* enable at 1 us; holds start at 2.5, 3.5 and 4.5 us, the last one stretched to 2.1 us
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vclk clk_src 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0 3u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0
+ 4u 0 4.002u {vdd} 4.5u {vdd} 4.502u 0 6.6u 0 6.602u {vdd})
rclk clk_src clk 100

* the opposite level before, the step level in the sample phase before the stretched hold
vvin vin_src 0 pwl(0 {vopp} 3.7u {vopp} 3.71u {vstep})
rvin vin_src vin 1k

* ADC precharged to the opposite full scale
vpre vpre 0 {vopp}
* precharge only in the three sample phases, never in the stretched hold
vpr pre 0 pwl(0 0 2.1u 0 2.102u {vdd} 2.4u {vdd} 2.402u 0 3.1u 0 3.102u {vdd} 3.4u {vdd} 3.402u 0
+ 4.1u 0 4.102u {vdd} 4.4u {vdd} 4.402u 0)
vprb preb 0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0 2.4u 0 2.402u {vdd} 3.1u {vdd} 3.102u 0 3.4u 0 3.402u {vdd}
+ 4.1u {vdd} 4.102u 0 4.4u 0 4.402u {vdd})

xdut vdd 0 vin vcm ibias clk en out hold holdb hoksa
xadc vdd 0 out hold holdb pre preb vpre adc adc_load

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(hold) v(out) v(adc) v(vin)

* rising step
tran 0.5n 6.7u
wrdata settle_rise.dat v(clk) v(hold) v(out) v(adc) v(vin)

* falling step
alterparam vstep=0.4
alterparam vopp=1.2
reset
tran 0.5n 6.7u
wrdata settle_fall.dat v(clk) v(hold) v(out) v(adc) v(vin)
.endc
.end
