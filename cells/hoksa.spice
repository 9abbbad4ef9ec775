* hoksa sample-and-hold amplifier

* ports as the architecture lists them; READY rises with the second hold phase after RUN
.subckt hoksa VDD VSS VIN VCM IBIAS CLK EN RST_N OUT HOLD HOLDB READY

* sequencer, the flow's netlist of kit cells: BIAS_EN at once, RUN three CLK rising edges later
xseq VDD VSS CLK RST_N EN bias_en run READY hoksa_seq

* bias and OTA
xbias VDD VSS IBIAS bias_en nbias ncas pcas hoksa_bias
xota VDD VSS VCM X OUT nbias ncas pcas hoksa_ota

* sampling network
xsc VDD VSS VIN VCM X OUT p1 p1b p1e p1eb p2 p2b hoksa_sc

* phases
xclk VDD VSS CLK run p1 p1b p1e p1eb p2 p2b HOLD HOLDB hoksa_clkgen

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
* enables from the sequencer: 100 um to the bias, 50 um to the clock generator
cw_bias_en bias_en VSS 10f
cw_run run VSS 5f
.ends hoksa
