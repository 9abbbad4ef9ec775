modes: gain changes from the GAIN pins, asynchronous to CLK, against the held samples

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

* RST_N high at 0.05 us, EN at 0.1 us; CLK rises at 0.15 + n us, RUN with edge 2: hold n starts at
* 0.65 + n us, and READY rises with hold 3 (the gain deck's warm-up)
vrst rst_n 0 pwl(0 0 0.05u 0 0.052u {vdd})
ven en 0 pwl(0 0 0.1u 0 0.102u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0.15u 2n 2n 498n 1u)
rclk clk_src clk 100

* VIN steps 0.2 us into the hold after each change's synchronising edge, between VCM + 0.1 V and
* VCM - 0.1 V, so that gains 1, 2 and 4 hold 0.9, 1.0, 1.2 V or 0.7, 0.6, 0.4 V and the first sample
* after a change differs in VIN, as in gain, from the last one before it; 10 ns edges
vvin vin_src 0 pwl(0 0.9 5.85u 0.9 5.86u 0.7 10.85u 0.7 10.86u 0.9 15.85u 0.9 15.86u 0.7 22.85u 0.7
+ 22.86u 0.9)
rvin vin_src vin 1k

* ADC precharged to the opposite full scale in each sample phase: 0.4 V while VIN is above VCM
vpre vpre 0 pwl(0 0.4 5.85u 0.4 5.86u 1.2 10.85u 1.2 10.86u 0.4 15.85u 0.4 15.86u 1.2 22.85u 1.2
+ 22.86u 0.4)
vpr pre 0 pulse(0 {vdd} 2.25u 2n 2n 0.3u 1u)
vprb preb 0 pulse({vdd} 0 2.25u 2n 2n 0.3u 1u)

* GAIN1 GAIN0 from a register clocked apart from CLK, 2 ns edges through 100 ohm, each change at
* least 0.2 us from CLK's edges; the synchroniser passes a change on at the second rising edge after
* it, the array takes it at the third, and READY returns with the second hold phase after that:
*    3.93 us, mid-hold     00 to 01, gain 1 to 2
*    8.37 us, mid-sample   01 to 00, gain 2 to 1
*   13.91 us, mid-hold     00 to 10, gain 1 to 4
*   18.42 us, mid-sample   10 to 11, invalid: gain 4 kept, READY low for holds 20 to 22
*   20.88 us, mid-hold     11 to 10, back to gain 4, READY with hold 23
* each gain gives three ready samples: the first after its change, and two more, of which the post
* script settles the last one before the next change against the one before it (same gain and VIN)
vgain0 gain0_src 0 pwl(0 0 3.93u 0 3.932u {vdd} 8.37u {vdd} 8.372u 0 18.42u 0 18.422u {vdd}
+ 20.88u {vdd} 20.882u 0)
vgain1 gain1_src 0 pwl(0 0 13.91u 0 13.912u {vdd})
rgain0 gain0_src gain0 100
rgain1 gain1_src gain1 100

xdut vdd 0 vin vcm ibias clk en rst_n gain0 gain1 out hold holdb ready hoksa
xadc vdd 0 out hold holdb pre preb vpre adc adc_load

* KLU in place of the sparse solver, reltol 1e-5 as the other decks that read fractions of a millivolt
.options klu reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
* the latched selects GB and GC: the gain that the array applies in each hold
save v(clk) v(hold) v(out) v(adc) v(vin) v(ready) v(gain0) v(gain1) v(xdut.gb) v(xdut.gc)
* largest step 4 ns, twice the other decks': the tolerances above set the step where it matters, and
* at ss_cold the figures read as with 2 ns to 0.1 uV with 11 % less CPU (design notes, "Mode changes")
tran 0.5n 24.25u 0 4n
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(clk) v(hold) v(out) v(adc) v(vin) v(ready) v(gain0) v(gain1) v(xdut.gb) v(xdut.gc)
.endc
.end
