* hoksa_bias cascode bias

.subckt hoksa_bias VDD VSS IBIAS EN NBIAS NCAS PCAS
* finger counts and junction areas as drawn in layout/hoksa_bias.py, which stops if they differ (each
* finger takes half of a diffusion it shares, as Magic extracts it)

* enable inverter
xmi1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46
xmi2 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.26 as=0.26 pd=2.3 ps=2.3

* steer the bench current into the diode while enabled
* low threshold: its source sits on NBIAS (0.71 V at ss_cold), so a regular-threshold switch with
* its gate at 1.62 V had little overdrive and put the pin at 0.94 V, 1.38 V with its drawn 0.31 um
* diffusion ends (and 1.45 V in the older model set); this one puts it at 0.73 V in both sets, with
* or without the distances, so a host's PMOS source keeps 0.89 V (bias bench)
xms IBIAS EN NBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.62 as=0.62 pd=4.62 ps=4.62

* bench current diode: the 5 uA from IBIAS sets NBIAS
* W/L 5/1 at 5 uA; the OTA's tail copies it by its width ratio
* drawn as two 2.5/1 units, A B A with xmb2's one, each unit between two 1 um dummies a side: its
* gate edges 2.97 um from the diffusion's ends, next to the kit's 3 um stress reference (saref), so
* its stress shift is near nil, the 2:1 ratio holds by construction and each unit is the
* schematic's (bias bench, finger netlist)
xmb1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.825 as=0.825 pd=5.66 ps=5.66

* PCAS branch: 2.5 uA sink into a PMOS self-cascode (two such branches: 5 + 2.5 + 2.5 = 10 uA of bias
* current with the bench current, against the 15 uA budget)
* upper device: the OTA cascodes' current density (W/L 32/1 at 7 uA scaled to 2.5 uA)
* lower device W/L 4/4 runs in triode at 0.16 V (-40 C) to 0.22 V (125 C): the OTA mirrors' Vsd rises with temperature, as their Vdsat does
* drawn: every finger between two 1 um dummies a side, as xmb1's units (a pfet 5.7/1 at 0.31 um
* from both ends needs 60 mV less V_SG); xmp_b and xmq_b one 4/4 finger each, side by side (two 2/4
* fingers would carry 1.5 times the current at the same gate voltage in the kit's model); xmp_a with
* xmq_a as two 5.7/1 fingers each, P Q, the 4/4 pair, Q P, so both branches share one centroid
xmb2 PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.4125 as=0.4125 pd=2.83 ps=2.83
xmp_b pmid PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmp_a PCAS PCAS pmid VDD sky130_fd_pr__pfet_01v8 w=11.4 l=1 nf=2 ad=1.881 as=1.881 pd=12.06 ps=12.06

* NCAS branch: a PMOS copy of the PCAS stack sources 2.5 uA into an NMOS self-cascode
* upper NMOS at the OTA cascodes' density (16/1 at 7 uA scaled); lower 1.1/4 sets the NMOS mirrors' Vds:
* at OUT = 0.4 V it splits the 0.4 V between mirror and cascode, 75 to 87 mV over V_dsat for the mirror and
* 62 mV or more for the cascode (ota bench, schematic, xmb1 and xmb2 as 2.5/1 units); 1.5/4 left the
* mirror 38 mV and cost 2.5 to 5 dB of gain
xmq_b qmid PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmq_a NCAS PCAS qmid VDD sky130_fd_pr__pfet_01v8 w=11.4 l=1 nf=2 ad=1.881 as=1.881 pd=12.06 ps=12.06
xmn_a NCAS NCAS nmid VSS sky130_fd_pr__nfet_01v8 w=5.7 l=1 ad=0.9405 as=0.9405 pd=6.03 ps=6.03
xmn_b nmid NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4 ad=0.1815 as=0.1815 pd=1.43 ps=1.43

* disable: IBIAS, NBIAS and NCAS to VSS, PCAS to VDD
* xmd2 and xmd3 0.5 um long: at 0.15 um their off leakage at ff_hot moved NCAS by -3.6 mV and
* PCAS by +3.3 mV, and by -5.5 and +5.2 mV with their drawn 0.31 um diffusion ends (bias bench,
* finger netlist); at 0.5 um neither moves them by 0.1 mV
xmd1 IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.165 pd=2.62 ps=1.33
xmd4 NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.165 pd=2.62 ps=1.33
xmd2 NCAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.31 as=0.31 pd=2.62 ps=2.62
xmd3 PCAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.31 as=0.31 pd=2.62 ps=2.62

* NBIAS decoupling to VSS, the rail the tail's gate is referred to: 2 pF puts the
* diode's noise corner (gm_b1 / C, about 75 uS / 2 pF) near 6 MHz; 2 pF at 5 uA charges in 0.3 us
* top plates (capm) on NBIAS, one met3 bottom plate on VSS; wiring capacitance comes from extraction
xcn1 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn2 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends hoksa_bias
