supply: mean supply current with the clock running

.include $ROOT/cells/hoksa.spice
.include $ROOT/cells/hoksa_seq.spice
.include $ROOT/cells/hoksa_ota.spice
.include $ROOT/cells/hoksa_bias.spice
.include $ROOT/cells/hoksa_sc.spice
.include $ROOT/cells/hoksa_clkgen.spice
.include $ROOT/benches/adc_load.spice

* supply and references
vsup sup 0 {vdd}
rsup sup vdd 1
vcm vcm_src 0 0.8
rcm vcm_src vcm 500
xib sup ibias ibias_source

* RST_N high at 0.2 us, EN at 0.4 us; CLK rises at 1, 2 and 3 us, where the sequencer's RUN rises:
* hold j starts at 3.5 + j us, and READY rises with hold 1; VIN mid-scale
vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
ven en 0 pwl(0 0 0.4u 0 0.402u {vdd})
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vvin vin_src 0 {0.8 + (1.0 - 0.8)/gain}
rvin vin_src vin 1k

* ADC load as in every bench, fed from its own supply so only the IP's current is counted
vpre vpre 0 0.6
vpr pre 0 pulse(0 {vdd} 3.1u 2n 2n 0.3u 1u)
vprb preb 0 pulse({vdd} 0 3.1u 2n 2n 0.3u 1u)
vadcsup adcsup 0 {vdd}

* gain: 1 unless a row sets the parameter; GAIN1 GAIN0 = 00, 01, 10 for gains 1, 2, 4
.param gain=1
vgain0 gain0 0 {gain==2 ? vdd : 0}
vgain1 gain1 0 {gain==4 ? vdd : 0}
xdut vdd 0 vin vcm ibias clk en rst_n gain0 gain1 out hold holdb ready hoksa
xadc adcsup 0 out hold holdb pre preb vpre adc adc_load

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time (design notes, "CI time")
.options klu
.control
set num_threads=1
save i(vsup) v(clk)
* largest step 5 ns: without it ngspice took the 0.5 ns print step as the largest, for the same
* current to 0.001 % (design notes, "CI time at the gains")
tran 0.5n 11u 0 5n

* five whole cycles, 6 to 11 us; the bench current is counted, as it comes from VDD
meas tran idd_avg avg i(vsup) from=6u to=11u
if idd_avg > -1e-9
  echo "supply: no current drawn from VDD"
  quit 1
end
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
