gain: closed-loop gain of the held output over the full range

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

* hold 0 warms up at 0.8 V, holds 1 to 5 carry 0.4 0.6 0.8 1.0 1.2 V
* each step lands 0.3 us before its sample phase starts, 10 ns edges
vvin vin_src 0 pwl(0 0.8 2.7u 0.8 2.71u 0.4 3.7u 0.4 3.71u 0.6 4.7u 0.6 4.71u 0.8
+ 5.7u 0.8 5.71u 1.0 6.7u 1.0 6.71u 1.2)
rvin vin_src vin 1k

* ADC precharged to the opposite full scale in each sample phase
vpre vpre 0 pwl(0 0.4 3.05u 0.4 3.06u 1.2 5.05u 1.2 5.06u 0.4)
vpr pre 0 pulse(0 {vdd} 2.1u 2n 2n 0.3u 1u)
vprb preb 0 pulse({vdd} 0 2.1u 2n 2n 0.3u 1u)

xdut vdd 0 vin vcm ibias clk en out hold holdb hoksa
xadc vdd 0 out hold holdb pre preb vpre adc adc_load

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
save v(clk) v(hold) v(out) v(adc) v(vin)
tran 0.5n 8.1u
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(clk) v(hold) v(out) v(adc) v(vin)
.endc
.end
