transfer: held output against the sampled input over a staircase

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
* hold j starts at 3.5 + j us, and READY rises with hold 1
vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
ven en 0 pwl(0 0 0.4u 0 0.402u {vdd})
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100

* staircase: hold 0 warms up at 0.8 V, holds 1 to 6 carry outputs of 0.4 1.2 0.6 1.0 0.8 1.2 V,
* VIN = VCM + (OUT - VCM) / gain; the last step, from VCM to 1.2 V, is where a floating unused
* capacitor group would show (finding G1)
* each step lands 0.3 us before its sample phase starts, 10 ns edges
vvin vin_src 0 pwl(0 0.8 3.7u 0.8 3.71u {0.8 + (0.4 - 0.8)/gain} 4.7u {0.8 + (0.4 - 0.8)/gain} 4.71u {0.8 + (1.2 - 0.8)/gain} 5.7u {0.8 + (1.2 - 0.8)/gain} 5.71u {0.8 + (0.6 - 0.8)/gain}
+ 6.7u {0.8 + (0.6 - 0.8)/gain} 6.71u {0.8 + (1.0 - 0.8)/gain} 7.7u {0.8 + (1.0 - 0.8)/gain} 7.71u 0.8 8.7u 0.8 8.71u {0.8 + (1.2 - 0.8)/gain})
rvin vin_src vin 1k

* ADC precharged to the opposite full scale in each sample phase
vpre vpre 0 pwl(0 0.4 4.05u 0.4 4.06u 1.2 5.05u 1.2 5.06u 0.4 6.05u 0.4 6.06u 1.2
+ 7.05u 1.2 7.06u 0.4 8.05u 0.4 8.06u 1.2 9.05u 1.2 9.06u 0.4)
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
save v(clk) v(hold) v(out) v(adc) v(vin) v(ready)
* largest step 5 ns (2 ns read the same figures with a third more time points: design notes, "CI time
* at the gains"); the tolerances above set the step where it matters
tran 0.5n 10.1u 0 5n
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready)
.endc
.end
