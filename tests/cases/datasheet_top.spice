* top cell ports, sequencer and gain select in
.subckt hoksa VDD VSS VIN VCM IBIAS CLK EN RST_N GAIN0 GAIN1 OUT HOLD HOLDB READY
xseq VDD VSS CLK RST_N EN GAIN0 GAIN1 bias_en run READY selb selc hoksa_seq
xbias VDD VSS IBIAS bias_en nbias ncas pcas hoksa_bias
.ends hoksa
