* hoksa sample-and-hold amplifier

* ports as the architecture lists them; READY rises with the second hold phase after RUN
* GAIN1 GAIN0: 00 gain 1 (the default), 01 gain 2, 10 gain 4; 11 keeps the last valid gain with
* READY low
.subckt hoksa VDD VSS VIN VCM IBIAS CLK EN RST_N GAIN0 GAIN1 OUT HOLD HOLDB READY

* sequencer, the flow's netlist of kit cells: BIAS_EN at once, RUN three CLK rising edges later;
* GAIN synchronised on CLK, applied as the selects SELB and SELC, READY held off over a change
xseq VDD VSS CLK RST_N EN GAIN0 GAIN1 bias_en run READY selb selc hoksa_seq

* bias and OTA
xbias VDD VSS IBIAS bias_en nbias ncas pcas hoksa_bias
xota VDD VSS VCM X OUT nbias ncas pcas hoksa_ota

* sampling network
xsc VDD VSS VIN VCM X OUT p1 p1b p1e p1eb p2 p2b pb1 pb1b pb2 pc1 pc1b pc2
+ gb gbn gc gcn hoksa_sc

* phases, the groups' gated phases and the latched selects
xclk VDD VSS CLK run p1 p1b p1e p1eb p2 p2b HOLD HOLDB selb selc pb1 pb1b pb2 pc1 pc1b pc2
+ gb gbn gc gcn hoksa_clkgen

* wire loads between blocks, estimated at 0.1 fF/um
* bias lines to the OTA: 60 um each
cw_nbias nbias VSS 6f
cw_ncas ncas VSS 6f
cw_pcas pcas VSS 6f
* X from the arrays to the OTA input: 30 um (the rest is in hoksa_sc)
cw_x X VSS 3f
* phases from the clock generator to the switches: 150 um each
cw_p1 p1 VSS 15f
cw_p1b p1b VSS 15f
cw_p1e p1e VSS 15f
cw_p1eb p1eb VSS 15f
cw_p2 p2 VSS 15f
cw_p2b p2b VSS 15f
* the groups' phases and selects, 150 um each
cw_pb1 pb1 VSS 15f
cw_pb1b pb1b VSS 15f
cw_pb2 pb2 VSS 15f
cw_pc1 pc1 VSS 15f
cw_pc1b pc1b VSS 15f
cw_pc2 pc2 VSS 15f
cw_gb gb VSS 15f
cw_gbn gbn VSS 15f
cw_gc gc VSS 15f
cw_gcn gcn VSS 15f
* selects from the sequencer to the clock generator: 50 um
cw_selb selb VSS 5f
cw_selc selc VSS 5f
* enables from the sequencer: 100 um to the bias, 50 um to the clock generator
cw_bias_en bias_en VSS 10f
cw_run run VSS 5f
.ends hoksa
