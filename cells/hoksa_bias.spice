* hoksa_bias cascode bias

.subckt hoksa_bias VDD VSS IBIAS EN NBIAS NCAS PCAS

* enable inverter
xmi1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.46 ps=1.46
xmi2 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.26 as=0.26 pd=2.3 ps=2.3

* steer the bench current into the diode while enabled
xms IBIAS EN NBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.62 as=0.62 pd=4.62 ps=4.62

* bench current diode: the 5 uA from IBIAS sets NBIAS
* W/L 5/1 at 5 uA; the OTA's tail copies it by its width ratio
* drawn as two 2.5/1 units beside xmb2's one, between two dummies (nf=2, W/L kept), so the 2:1 ratio
* holds by construction
xmb1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.83 as=1.24 pd=5.66 ps=8.49

* PCAS branch: 2.5 uA sink into a PMOS self-cascode (two such branches: 5 + 2.5 + 2.5 = 10 uA of bias
* current with the bench current, against the 15 uA budget)
* upper device: the OTA cascodes' current density (W/L 32/1 at 7 uA scaled to 2.5 uA)
* lower device W/L 4/4 runs in triode at 0.16 V (-40 C) to 0.22 V (125 C): the OTA mirrors' Vsd rises with temperature, as their Vdsat does
* drawn: xmp_b beside xmq_b on a shared VDD source between dummies, one 4/4 finger each (two 2/4
* fingers would carry 1.5 times the current at the same gate voltage in the kit's model); xmp_a with
* xmq_a as two 5.7/1 fingers each in islands A BB A, so both branches share one centroid
xmb2 PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.83 as=0.41 pd=5.66 ps=2.83
xmp_b pmid PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.32 as=0.66 pd=8.66 ps=4.33
xmp_a PCAS PCAS pmid VDD sky130_fd_pr__pfet_01v8 w=11.4 l=1 nf=2 ad=3.76 as=3.76 pd=24.12 ps=24.12

* NCAS branch: a PMOS copy of the PCAS stack sources 2.5 uA into an NMOS self-cascode
* upper NMOS at the OTA cascodes' density (16/1 at 7 uA scaled); lower 1.1/4 sets the NMOS mirrors' Vds:
* at OUT = 0.4 V it splits the 0.4 V between mirror and cascode, 75 to 87 mV over V_dsat for the mirror and
* 62 mV or more for the cascode (ota bench, schematic, xmb1 and xmb2 as 2.5/1 units); 1.5/4 left the
* mirror 38 mV and cost 2.5 to 5 dB of gain
xmq_b qmid PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.32 as=0.66 pd=8.66 ps=4.33
xmq_a NCAS PCAS qmid VDD sky130_fd_pr__pfet_01v8 w=11.4 l=1 nf=2 ad=1.88 as=3.76 pd=12.06 ps=24.12
xmn_a NCAS NCAS nmid VSS sky130_fd_pr__nfet_01v8 w=5.7 l=1 ad=1.77 as=1.77 pd=12.02 ps=12.02
xmn_b nmid NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4 ad=0.34 as=0.34 pd=2.82 ps=2.82

* disable: IBIAS, NBIAS and NCAS to VSS, PCAS to VDD
xmd1 IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.17 pd=2.62 ps=1.33
xmd4 NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.17 pd=2.62 ps=1.33
xmd2 NCAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
xmd3 PCAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62

* NBIAS decoupling to VSS, the rail the tail's gate is referred to: 2 pF puts the
* diode's noise corner (gm_b1 / C, about 75 uS / 2 pF) near 6 MHz; 2 pF at 5 uA charges in 0.3 us
* top plates (capm) on NBIAS, one met3 bottom plate on VSS; wiring capacitance comes from extraction
xcn1 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn2 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends hoksa_bias
