psrr_known: known answer of the psrr measure, a 63.2 uV 10 kHz tone on VIN reads 50 dB

.include $ROOT/cells/hoksa.spice
.include $ROOT/cells/hoksa_seq.spice
.include $ROOT/cells/hoksa_ota.spice
.include $ROOT/cells/hoksa_bias.spice
.include $ROOT/cells/hoksa_sc.spice
.include $ROOT/cells/hoksa_clkgen.spice
.include $ROOT/benches/adc_load.spice

* VIN tone: 20 mV at -50 dB, 63.2456 uV; the run without it is the psrr_floor bench
.param vtone=63.2456u

* supply and references, as the psrr bench without its supply tones
vsup sup 0 {vdd}
rsup sup vdd 1
vcm vcm_src 0 0.8
rcm vcm_src vcm 500
xib sup ibias ibias_source

* RST_N high at 0.2 us, EN at 0.4 us; CLK rises at 1, 2 and 3 us, where the sequencer's RUN rises:
* hold j starts at 3.5 + j us, and READY rises with hold 1; 40 samples from 10.5 us
vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
ven en 0 pwl(0 0 0.4u 0 0.402u {vdd})
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vvin vin_src 0 sin(1.0 {vtone} 10k)
rvin vin_src vin 1k

* ADC precharged to the opposite full scale in each sample phase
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
set wr_singlescale
set wr_vecnames
save v(clk) v(hold) v(out) v(adc) v(vin) v(ready)

* with the VIN tone, written where the psrr post reads the run with tones
* largest step 5 ns (2 ns read the same figures with a third more time points: design notes, "CI time
* at the gains"); the tolerances above set the step where it matters
tran 0.5n 51.1u 0 5n
wrdata psrr_tone.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready)

.endc
.end
