offset: held output at VIN = VCM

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

* RST_N high at 0.05 us, EN at 0.1 us; CLK rises at 0.15, 1.15 and 2.15 us, where the sequencer's
* RUN rises, 2.05 us after EN, the least that the sequencer gives the bias: hold j starts at
* 2.65 + j us, and READY rises with hold 1. (The warm-up is 0.85 us shorter than the other held-sample
* decks': the same held samples, design notes, "CI time".)
vrst rst_n 0 pwl(0 0 0.05u 0 0.052u {vdd})
ven en 0 pwl(0 0 0.1u 0 0.102u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0.15u 2n 2n 498n 1u)
rclk clk_src clk 100

* VIN at VCM from its own 0.8 V source, holds 1 and 2 are read (after READY), one after each precharge level
vvin vin_src 0 0.8
rvin vin_src vin 1k

* ADC precharged to the opposite full scale in each sample phase
* alternate precharge levels so that any memory of the ADC's last value shows
vpre vpre 0 pwl(0 0.4 3.20u 0.4 3.21u 1.2 4.20u 1.2 4.21u 0.4 5.20u 0.4 5.21u 1.2)
vpr pre 0 pulse(0 {vdd} 2.25u 2n 2n 0.3u 1u)
vprb preb 0 pulse({vdd} 0 2.25u 2n 2n 0.3u 1u)

* gain: 1 unless a row sets the parameter; GAIN1 GAIN0 = 00, 01, 10 for gains 1, 2, 4
.param gain=1
vgain0 gain0 0 {gain==2 ? vdd : 0}
vgain1 gain1 0 {gain==4 ? vdd : 0}
xdut vdd 0 vin vcm ibias clk en rst_n gain0 gain1 out hold holdb ready hoksa
xadc vdd 0 out hold holdb pre preb vpre adc adc_load

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time; reltol
* 1e-4, where the decks that read microvolts keep 1e-5: the offset rows read millivolts, and the 30
* seeds at tt read the same offsets within 0.43 uV with a third fewer time points (design notes, "CI time")
.options klu reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
save v(clk) v(hold) v(out) v(adc) v(vin) v(ready)
* largest step 5 ns (2 ns read the same figures with a third more time points: design notes, "CI time
* at the gains"); the tolerances above set the step where it matters
tran 0.5n 5.25u 0 5n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready)
.endc
.end
