* hoksa_bias cascode bias

* 5 uA from IBIAS sets NBIAS; two 2.5 uA self-cascode branches set PCAS and NCAS
* bias current 5 + 2.5 + 2.5 = 10 uA against the 15 uA budget
.subckt hoksa_bias VDD VSS IBIAS EN NBIAS NCAS PCAS

* enable inverter
xmi1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* steer the bench current into the diode while enabled
xms IBIAS EN NBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bench current diode
* W/L 5/1 at 5 uA: the tail copies it at 2.8 times by width
xmb1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PCAS branch: 2.5 uA sink into a PMOS self-cascode
* upper device: the OTA cascodes' current density (W/L 32/1 at 7 uA scaled to 2.5 uA)
* lower device W/L 4/4 runs in triode at 0.16 V (-40 C) to 0.22 V (125 C): the OTA mirrors' Vsd rises with temperature, as their Vdsat does
xmb2 PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xmp_b pmid PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_a PCAS PCAS pmid VDD sky130_fd_pr__pfet_01v8 w=11.4 l=1 nf=2 ad=1.65 as=3.31 pd=13.98 ps=27.96

* NCAS branch: a PMOS copy of the PCAS stack sources 2.5 uA into an NMOS self-cascode
* upper NMOS at the OTA cascodes' density (16/1 at 7 uA scaled); lower 1.1/4 sets the NMOS mirrors' Vds:
* at OUT = 0.4 V it splits the 0.4 V between mirror and cascode, 74 to 84 mV over V_dsat for the mirror and
* 70 mV or more for the cascode (ota bench); 1.5/4 left the mirror 38 mV and cost 2.5 to 5 dB of gain
xmq_b qmid PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq_a NCAS PCAS qmid VDD sky130_fd_pr__pfet_01v8 w=11.4 l=1 nf=2 ad=1.65 as=3.31 pd=13.98 ps=27.96
xmn_a NCAS NCAS nmid VSS sky130_fd_pr__nfet_01v8 w=5.7 l=1 ad=1.65 as=1.65 pd=11.98 ps=11.98
xmn_b nmid NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4 ad=0.32 as=0.32 pd=2.78 ps=2.78

* disable: IBIAS, NBIAS and NCAS to VSS, PCAS to VDD
xmd1 IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 NCAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 PCAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NBIAS decoupling to VSS, the rail the tail's gate is referred to: 2 pF puts the
* diode's noise corner (gm_b1 / C, about 75 uS / 2 pF) near 6 MHz; 2 pF at 5 uA charges in 0.3 us
xcn1 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn2 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

cw_nbias NBIAS VSS 5f
cw_pcas PCAS VSS 8f
cw_ncas NCAS VSS 8f
.ends hoksa_bias
