bias: IBIAS pin headroom from a host's source, the tail current it sets, the drawn distances

* three copies of the bias, enabled: from the bench's PMOS cascode source (the view that signoff
* simulates, extracted where drawn), from an ideal 5 uA, and as the finger netlist that
* layout/hoksa_bias.py writes, whose fingers carry the distances to their diffusion's ends (sa, sb)
* that the extraction leaves out; each sets a copy of the OTA's tail
.include $ROOT/cells/hoksa_bias.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/build/layout/hoksa_bias_fingers.spice

* the OTA's tail xm0: four 5/1 units on NBIAS, drain at 0.2 V (0.16 to 0.25 V in the OTA)
.subckt tail D G S
x1 D G S S sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.825 as=0.825 pd=5.33 ps=5.33
x2 D G S S sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.825 as=0.825 pd=5.33 ps=5.33
x3 D G S S sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.825 as=0.825 pd=5.33 ps=5.33
x4 D G S S sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.825 as=0.825 pd=5.33 ps=5.33
.ends tail

* the same with each unit drawn as the bias's units are, gate edges 2.97 um from both ends
.subckt tail_drawn D G S
x1 D G S S sky130_fd_pr__nfet_01v8 w=5 l=1 sa=2.97 sb=2.97 ad=0.825 as=0.825 pd=5.33 ps=5.33
x2 D G S S sky130_fd_pr__nfet_01v8 w=5 l=1 sa=2.97 sb=2.97 ad=0.825 as=0.825 pd=5.33 ps=5.33
x3 D G S S sky130_fd_pr__nfet_01v8 w=5 l=1 sa=2.97 sb=2.97 ad=0.825 as=0.825 pd=5.33 ps=5.33
x4 D G S S sky130_fd_pr__nfet_01v8 w=5 l=1 sa=2.97 sb=2.97 ad=0.825 as=0.825 pd=5.33 ps=5.33
.ends tail_drawn

vsup sup 0 {vdd}
rsup sup vdd 1

* the host's source, as every bench has it; its current read at the pin
xsa sup pa0 ibias_source
vpa pa0 pa 0
xba vdd 0 pa vdd nba ncasa pcasa hoksa_bias
xta da nba 0 tail
vda da 0 0.2

* an ideal 5 uA
ipb vdd pb 5u
xbb vdd 0 pb vdd nbb ncasb pcasb hoksa_bias
xtb db nbb 0 tail
vdb db 0 0.2

* the finger netlist from the host's source
xsc sup pc ibias_source
xbc vdd 0 pc vdd nbc ncasc pcasc hoksa_bias_fingers
xtc dc nbc 0 tail_drawn
vdc dc 0 0.2

* the host's source with its pin 0.4 V under VDD
xsk sup pk ibias_source
vpk pk 0 {vdd - 0.4}

.control
set num_threads=1
op
let vddv = v(vdd)
let ia = abs(i(vda))
let ib = abs(i(vdb))
let ic = abs(i(vdc))
* every copy must be running: its tail near 20 uA and its NBIAS inside the rails
if (ia lt 10u) or (ib lt 10u) or (ic lt 10u) or (ia gt 30u) or (ib gt 30u) or (ic gt 30u)
  echo "bias: a tail copy is off its 20 uA"
  quit 1
end
if (v(nba) lt 0.3) or (v(nbc) lt 0.3) or (v(nba) gt 1.2) or (v(nbc) gt 1.2)
  echo "bias: NBIAS off its level"
  quit 1
end

* the pin under VDD, from the host's source, as simulated and as drawn
let pin_headroom_v = vddv - v(pa)
let pin_headroom_drawn_v = vddv - v(pc)
echo "pin_v = $&v(pa)"
echo "pin_headroom_v = $&pin_headroom_v"
echo "pin_headroom_drawn_v = $&pin_headroom_drawn_v"

* the host's source: its current into the pin against its current 0.4 V under VDD
let isrc = abs(i(vpa))
let ik = abs(i(vpk))
let source_sat_pct = abs(ik/isrc - 1)*100
let source_ua = isrc*1e6
echo "source_ua = $&source_ua"
echo "source_sat_pct = $&source_sat_pct"

* the tail from the host's source against the tail from an ideal 5 uA
let tail_ua = ia*1e6
let tail_ideal_ua = ib*1e6
let tail_source_pct = abs(ia/ib - 1)*100
echo "tail_ua = $&tail_ua"
echo "tail_ideal_ua = $&tail_ideal_ua"
echo "tail_source_pct = $&tail_source_pct"

* the finger netlist against the view simulated: bias outputs and tail
let tail_drawn_ua = ic*1e6
let tail_drawn_pct = abs(ic/ia - 1)*100
let nbias_v = v(nba)
let pcas_v = v(pcasa)
let ncas_v = v(ncasa)
let nbias_drawn_mv = (v(nbc) - v(nba))*1e3
let pcas_drawn_mv = (v(pcasc) - v(pcasa))*1e3
let ncas_drawn_mv = (v(ncasc) - v(ncasa))*1e3
echo "nbias_v = $&nbias_v"
echo "pcas_v = $&pcas_v"
echo "ncas_v = $&ncas_v"
echo "nbias_drawn_mv = $&nbias_drawn_mv"
echo "pcas_drawn_mv = $&pcas_drawn_mv"
echo "ncas_drawn_mv = $&ncas_drawn_mv"
let cascodes_drawn_mv = abs(pcas_drawn_mv)
if abs(ncas_drawn_mv) gt cascodes_drawn_mv
  let cascodes_drawn_mv = abs(ncas_drawn_mv)
end
echo "cascodes_drawn_mv = $&cascodes_drawn_mv"
echo "tail_drawn_ua = $&tail_drawn_ua"
echo "tail_drawn_pct = $&tail_drawn_pct"
.endc
.end
