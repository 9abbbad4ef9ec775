offset: held output at VIN = VCM

.include $ROOT/cells/hoksa.spice
.include $ROOT/benches/adc_load.spice

* supply and references
vsup sup 0 {vdd}
rsup sup vdd 1
vcm vcm_src 0 0.8
rcm vcm_src vcm 500
xib sup ibias ibias_source

* enable at 1 us, clock from 2.5 us: hold j starts at 2.5 + j us
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vclk clk_src 0 pulse({vdd} 0 2.5u 2n 2n 498n 1u)
rclk clk_src clk 100

* VIN at VCM from its own 0.8 V source, holds 1 to 3 are read
vvin vin_src 0 0.8
rvin vin_src vin 1k

* ADC precharged to the opposite full scale in each sample phase
* alternate precharge levels so that any memory of the ADC's last value shows
vpre vpre 0 pwl(0 0.4 3.05u 0.4 3.06u 1.2 4.05u 1.2 4.06u 0.4 5.05u 0.4 5.06u 1.2)
vpr pre 0 pulse(0 {vdd} 2.1u 2n 2n 0.3u 1u)
vprb preb 0 pulse({vdd} 0 2.1u 2n 2n 0.3u 1u)

xdut vdd 0 vin vcm ibias clk en out hold holdb hoksa
xadc vdd 0 out hold holdb pre preb vpre adc adc_load

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
save v(clk) v(hold) v(out) v(adc) v(vin)
tran 0.5n 6.1u
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(hold) v(out) v(adc) v(vin)
.endc
.end
