startup: bias start-up from enable after a supply ramp, clock running

* the amplifier is built here from its leaf cells, wired as cells/hoksa.spice wires them, so that
* the OTA's VSS pin can be fed through a 0 V source: the start-up is timed from that pin current
.include $ROOT/cells/hoksa_seq.spice
.include $ROOT/cells/hoksa_bias.spice
.include $ROOT/cells/hoksa_ota.spice
.include $ROOT/cells/hoksa_sc.spice
.include $ROOT/cells/hoksa_clkgen.spice
.include $ROOT/benches/adc_load.spice

* supply ramps 0 to VDD over 2 us from a true zero state; references ramp with it (a 10 us ramp,
* with every later time 8 us later, read the same start-up: design notes, "CI time")
vsup sup 0 pwl(0 0 2u {vdd})
rsup sup vdd 1
vcm vcm_src 0 pwl(0 0 2u 0.8)
rcm vcm_src vcm 500
xib sup ibias ibias_source
vvin vin_src 0 pwl(0 0 2u 1.0)
rvin vin_src vin 1k

* RST_N low through the ramp, released at 4.25 us; EN rises at 7.25 us, a quarter period from
* CLK's edges (BIAS_EN with it, RUN three CLK rising edges later, at 10 us)
vrst rst_n 0 pwl(0 0 4.25u 0 4.252u {vdd})
ven en 0 pwl(0 0 7.25u 0 7.252u {vdd})

* clock runs from t = 0 at the supply's level (a driver in the same supply domain)
* hold j starts at 0.5 + j us; the unit pulse is scaled by the supply
vcu cu 0 pulse(1 0 0.5u 2n 2n 498n 1u)
bclk clk_src 0 v = v(sup)*v(cu)
rclk clk_src clk 100

* ADC load on its own supply, so that only the IP's current is counted; precharge in the sample phases
vadcsup adcsup 0 pwl(0 0 2u {vdd})
vpre vpre 0 0.4
vpu pu 0 pulse(0 1 0.1u 2n 2n 0.3u 1u)
bpr pre 0 v = v(sup)*v(pu)
bprb preb 0 v = v(sup)*(1 - v(pu))

* the top's blocks on the top's nets; GAIN1 GAIN0 at 00 (gain 1)
xseq vdd 0 clk rst_n en 0 0 bias_en run ready selb selc hoksa_seq
xbias vdd 0 ibias bias_en nbias ncas pcas hoksa_bias
xota vdd ota_vss vcm x out nbias ncas pcas hoksa_ota
xsc vdd 0 vin vcm x out p1 p1b p1e p1eb p2 p2b pb1 pb1b pb2 pc1 pc1b pc2
+ gb gbn gc gcn hoksa_sc
xclk vdd 0 clk run p1 p1b p1e p1eb p2 p2b hold holdb selb selc pb1 pb1b pb2 pc1 pc1b pc2
+ gb gbn gc gcn hoksa_clkgen

* read the OTA's supply current at its VSS pin: the tail plus the mirror branches, each a copy of the tail
vota_vss ota_vss 0 0

* the top's wire loads between blocks, at 0.1 fF/um: bias lines 60 um, X 30 um, phases 150 um,
* enables 100 and 50 um
cw_nbias nbias 0 6f
cw_ncas ncas 0 6f
cw_pcas pcas 0 6f
cw_x x 0 3f
cw_p1 p1 0 15f
cw_p1b p1b 0 15f
cw_p1e p1e 0 15f
cw_p1eb p1eb 0 15f
cw_p2 p2 0 15f
cw_p2b p2b 0 15f
cw_bias_en bias_en 0 10f
cw_run run 0 5f

xadc adcsup 0 out hold holdb pre preb vpre adc adc_load

* the sparse solver: under KLU this run had not ended after 16 min at tt, against 86 s (design notes, "CI time")
.options sparse reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
save v(sup) v(en) v(run) v(ibias) i(vsup) i(vota_vss)
* largest step 5 ns (1 ns read the same start-up time: design notes, "CI time at the gains")
tran 0.5n 10.6u 0 5n
* the OTA's VSS pin current, out of the pin: every branch in it is a copy of the tail
let pin_current = i(vota_vss)
* the corner's supply, read from the end of the ramp
let vddv = v(sup)[length(v(sup)) - 1]
let ven_half = vddv/2

* disabled, after the ramp: IBIAS pin range and supply current over four whole cycles
* the bench current is counted, as it comes from VDD (steered to VSS while disabled)
let ibias_dis_v_min = 99
let ibias_dis_v_max = -99
let idd_dis = 99
meas tran ibias_dis_v_min min v(ibias) from=3u to=7u
meas tran ibias_dis_v_max max v(ibias) from=3u to=7u
meas tran idd_dis avg i(vsup) from=3u to=7u
if ibias_dis_v_min gt 90 or ibias_dis_v_max lt -90 or idd_dis gt 90
  echo "startup: disabled measures failed"
  quit 1
end
let idd_dis_ua = -idd_dis*1e6
echo "idd_dis_ua = $&idd_dis_ua"
if ibias_dis_v_min lt -0.3 or ibias_dis_v_max gt vddv + 0.3
  echo "startup: IBIAS leaves the rails by more than 0.3 V while disabled"
  quit 1
end

* EN's rising 50 % crossing, and RUN's: the clock generator starts switching at RUN
let t_en = -1
let t_run = -1
meas tran t_en when v(en)=$&ven_half rise=1
meas tran t_run when v(run)=$&ven_half rise=1
if t_en lt 0 or t_run lt 0
  echo "startup: EN or RUN never rises"
  quit 1
end
let run_after_en_us = (t_run - t_en)*1e6
echo "run_after_en_us = $&run_after_en_us"

* between EN and RUN the clock generator holds the sample phase, so the OTA's VSS pin current, the
* tail and the NMOS mirror's copies of it, is a quiet copy of the bias: its settled level is the
* mean over the 100 ns that end 5 ns before RUN
let t_a = t_run - 105n
let t_b = t_run - 5n
let ifin = -1
meas tran ifin avg pin_current from=$&t_a to=$&t_b
if ifin le 0
  echo "startup: no current out of the OTA's VSS pin before RUN"
  quit 1
end
let ota_vss_final_ua = ifin*1e6
echo "ota_vss_final_ua = $&ota_vss_final_ua"

* settled: the 100 ns that end 0.5 us before RUN agree with it within 0.1 %
let t_c = t_run - 605n
let t_d = t_run - 505n
let early = -1
meas tran early avg pin_current from=$&t_c to=$&t_d
let ota_vss_drift_pct = abs(early - ifin)/ifin*100
echo "ota_vss_drift_pct = $&ota_vss_drift_pct"
if ota_vss_drift_pct gt 0.1
  echo "startup: the OTA's pin current still drifts when RUN rises"
  quit 1
end

* last point between EN and RUN that lies more than 1 % of the settled level from it, on a 0.5 ns grid
* (linearize makes a new plot: carry the times and the level across as strings)
set t_en_s = "$&t_en"
set t_b_s = "$&t_b"
set ifin_s = "$&ifin"
linearize pin_current
let ifin = $ifin_s
let k_en = floor($t_en_s/0.5n)
let k_run = floor($t_b_s/0.5n)

* average over a trailing 10 ns window (20 points): each CLK edge puts a spike of about 11 % and
* 0.2 ns on the pin while the clock generator is held (a diagnostic run at tt, with the logic's
* cells on the same supply); the average takes it under 0.3 % and delays the figure by 10 ns at
* most. pin_average[k] is the window that ends at point k + lag
let window = 20
let lag = window - 1
let last = length(pin_current) - 1
let pin_average = pin_current[lag, last]
let j = 1
while j lt window
  let pin_average = pin_average + pin_current[lag - j, last - j]
  let j = j + 1
end
let pin_average = pin_average/window
let seg = pin_average[k_en - lag, k_run - lag]
let place = vector(length(seg))
let out_of_band = abs(seg - ifin) gt 0.01*ifin
let k_out = vecmax(out_of_band*(place + 1)) - 1
if k_out lt 0
  echo "startup: the OTA's pin current never leaves its band after EN"
  quit 1
end
let bias_us = (k_out + 1)*0.5n*1e6
echo "bias_us = $&bias_us"
.endc
.end
