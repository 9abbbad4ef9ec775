* hoksa sample-and-hold amplifier

* until the sequencer exists, EN drives the bias enable and the clock generator's run input
.subckt hoksa VDD VSS VIN VCM IBIAS CLK EN OUT HOLD HOLDB

* bias and OTA
xbias VDD VSS IBIAS EN nbias ncas pcas hoksa_bias
xota VDD VSS VCM X OUT nbias ncas pcas hoksa_ota

* sampling network
xsc VDD VSS VIN VCM X OUT p1 p1b p1e p1eb p2 p2b hoksa_sc

* phases
xclk VDD VSS CLK EN p1 p1b p1e p1eb p2 p2b HOLD HOLDB hoksa_clkgen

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
.ends hoksa
