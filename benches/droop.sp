droop: the held output with the clock stopped low, at the low and the high end of the range

.include $ROOT/cells/hoksa.spice
.include $ROOT/cells/hoksa_seq.spice
.include $ROOT/cells/hoksa_ota.spice
.include $ROOT/cells/hoksa_bias.spice
.include $ROOT/cells/hoksa_sc.spice
.include $ROOT/cells/hoksa_clkgen.spice
.include $ROOT/benches/adc_load.spice

* One amplifier holds both ends in turn: 0.4 V in hold 1, then after one sample phase 1.2 V in
* hold 2, each 3 us long. The warm-up to READY (4.5 us, where the clock edges set the time step)
* costs more than a quiet hold (2 ns steps), so one warm-up and one amplifier beat both a second
* amplifier beside the first (every point twice the devices) and alterparam with reset (the
* warm-up twice). The leakage into X is constant in a hold, so OUT drifts on a straight line
* once settled: post_droop.py fits it from 1 us after CLK falls to the hold's end and fails
* unless the slopes of the window's two halves agree. A first run at ff_hot held each end for
* 8 us: the slope of every 1 us from 1 to 8 us agreed within 0.001 %.
* Cost: 11 us simulated, 8.6 to 9.0 thousand time points, 29 to 36 s a corner, one run at a time
* on a loaded 8-core machine (design notes, "Droop of the held output").

* supply and references
vsup sup 0 {vdd}
rsup sup vdd 1
vcm vcm_src 0 0.8
rcm vcm_src vcm 500
xib sup ibias ibias_source

* RST_N high at 0.2 us, EN at 0.4 us; CLK rises at 1, 2 and 3 us, where the sequencer's RUN rises;
* hold 0 at 3.5 us in a 1 MHz cycle, READY rises with hold 1 at 4.5 us; CLK stays low 3 us in
* hold 1, rises at 7.5 us, falls at 8 us and stays low to the end of the run
vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {vdd})
ven en 0 pwl(0 0 0.4u 0 0.402u {vdd})
vclk clk_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0
+ 2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0 3u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0
+ 4u 0 4.002u {vdd} 4.5u {vdd} 4.502u 0 7.5u 0 7.502u {vdd} 8u {vdd} 8.002u 0)
rclk clk_src clk 100

* hold 0 warms up at 0.8 V, hold 1 holds 0.4 V and hold 2 1.2 V; each step lands 0.2 us into the
* hold before, 0.8 us ahead of the fitted window
* VIN scaled to the gain, so that OUT steps over the same 0.4 to 1.2 V at every gain
vvin vin_src 0 pwl(0 0.8 3.7u 0.8 3.71u {0.8 + (0.4 - 0.8)/gain} 4.7u {0.8 + (0.4 - 0.8)/gain} 4.71u {0.8 + (1.2 - 0.8)/gain})
rvin vin_src vin 1k

* ADC precharged to the opposite full scale in the sample phase before each hold, never in a hold
vpre vpre 0 pwl(0 0.4 3.7u 0.4 3.71u 1.2 4.7u 1.2 4.71u 0.4)
vpr pre 0 pwl(0 0 3.1u 0 3.102u {vdd} 3.4u {vdd} 3.402u 0 4.1u 0 4.102u {vdd} 4.4u {vdd} 4.402u 0
+ 7.6u 0 7.602u {vdd} 7.9u {vdd} 7.902u 0)
vprb preb 0 pwl(0 {vdd} 3.1u {vdd} 3.102u 0 3.4u 0 3.402u {vdd} 4.1u {vdd} 4.102u 0 4.4u 0 4.402u {vdd}
+ 7.6u {vdd} 7.602u 0 7.9u 0 7.902u {vdd})

* gain: 1 unless a row sets the parameter; GAIN1 GAIN0 = 00, 01, 10 for gains 1, 2, 4
.param gain=1
vgain0 gain0 0 {gain==2 ? vdd : 0}
vgain1 gain1 0 {gain==4 ? vdd : 0}
xdut vdd 0 vin vcm ibias clk en rst_n gain0 gain1 out hold holdb ready hoksa
xadc vdd 0 out hold holdb pre preb vpre adc adc_load

* KLU in place of the sparse solver, as the other held-sample decks (design notes, "CI time");
* gmin 1e-15: ngspice's default 1 pS across every junction adds 1 pA per volt of reverse bias, a
* twentieth of the leakage into X at ff_hot and all of it at tt (design notes, "Droop of the held output")
.options klu reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear gmin=1e-15
.control
set num_threads=1
save v(clk) v(hold) v(out) v(adc) v(vin) v(ready)
* largest step 5 ns (2 ns read the same figures with a third more time points: design notes, "CI time
* at the gains"); the tolerances above set the step where it matters
tran 0.5n 11u 0 5n
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready)
.endc
.end
