gain: closed-loop gain of the held output over the full range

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

* hold 0 warms up at 0.8 V, holds 1 to 5 carry outputs of 0.4 0.6 1.0 0.8 1.2 V, VIN = VCM +
* (OUT - VCM) / gain: the step from VCM to 1.2 V last, where a floating unused group would show
* (finding G1)
* each step lands 0.3 us before its sample phase starts, 10 ns edges
vvin vin_src 0 pwl(0 0.8 2.85u 0.8 2.86u {0.8 + (0.4 - 0.8)/gain} 3.85u {0.8 + (0.4 - 0.8)/gain} 3.86u {0.8 + (0.6 - 0.8)/gain} 4.85u {0.8 + (0.6 - 0.8)/gain} 4.86u {0.8 + (1.0 - 0.8)/gain}
+ 5.85u {0.8 + (1.0 - 0.8)/gain} 5.86u 0.8 6.85u 0.8 6.86u {0.8 + (1.2 - 0.8)/gain})
rvin vin_src vin 1k

* ADC precharged to the opposite full scale in each sample phase
vpre vpre 0 pwl(0 0.4 3.20u 0.4 3.21u 1.2 5.20u 1.2 5.21u 0.4)
vpr pre 0 pulse(0 {vdd} 2.25u 2n 2n 0.3u 1u)
vprb preb 0 pulse({vdd} 0 2.25u 2n 2n 0.3u 1u)

* gain: 1 unless a row sets the parameter; GAIN1 GAIN0 = 00, 01, 10 for gains 1, 2, 4
.param gain=1
vgain0 gain0 0 {gain==2 ? vdd : 0}
vgain1 gain1 0 {gain==4 ? vdd : 0}
xdut vdd 0 vin vcm ibias clk en rst_n gain0 gain1 out hold holdb ready hoksa
xadc vdd 0 out hold holdb pre preb vpre adc adc_load

* KLU in place of the sparse solver: the same figures to numerical noise in a tenth less time; reltol
* 1e-4, where the decks that read microvolts keep 1e-5: the 30 seeds at tt read the same gain errors
* within 0.00014 % (1.1 uV over the 0.8 V span) with a third fewer time points (design notes, "CI time")
.options klu reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
save v(clk) v(hold) v(out) v(adc) v(vin) v(ready) i(vsup)
* largest step 5 ns (2 ns read the same figures with a third more time points: design notes, "CI time
* at the gains"); the tolerances above set the step where it matters
tran 0.5n 8.25u 0 5n
* supply: mean VDD current over the five whole cycles of the staircase, clock running
meas tran idd avg i(vsup) from=3.15u to=8.15u
let idd_ua = -idd * 1e6
print idd_ua
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready)
.endc
.end
