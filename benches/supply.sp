supply: mean supply current with the clock running

.include $ROOT/cells/hoksa.spice
.include $ROOT/benches/adc_load.spice

* supply and references
vsup sup 0 {vdd}
rsup sup vdd 1
vcm vcm_src 0 0.8
rcm vcm_src vcm 500
xib sup ibias ibias_source

* enable at 1 us, clock from 2.5 us, VIN mid-scale
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vclk clk_src 0 pulse({vdd} 0 2.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vvin vin_src 0 1.0
rvin vin_src vin 1k

* ADC load as in every bench, fed from its own supply so only the IP's current is counted
vpre vpre 0 0.6
vpr pre 0 pulse(0 {vdd} 2.1u 2n 2n 0.3u 1u)
vprb preb 0 pulse({vdd} 0 2.1u 2n 2n 0.3u 1u)
vadcsup adcsup 0 {vdd}

xdut vdd 0 vin vcm ibias clk en out hold holdb hoksa
xadc adcsup 0 out hold holdb pre preb vpre adc adc_load

.control
set num_threads=1
save i(vsup) v(clk)
tran 1n 10u

* five whole cycles, 5 to 10 us; the bench current is counted, as it comes from VDD
meas tran idd_avg avg i(vsup) from=5u to=10u
if idd_avg > -1e-9
  echo "supply: no current drawn from VDD"
  quit 1
end
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
