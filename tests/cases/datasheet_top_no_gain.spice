* top cell ports before the gain select: sequencer in, no GAIN pins
.subckt hoksa VDD VSS VIN VCM IBIAS CLK EN RST_N OUT HOLD HOLDB READY
xseq VDD VSS CLK RST_N EN bias_en run READY hoksa_seq
xbias VDD VSS IBIAS bias_en nbias ncas pcas hoksa_bias
.ends hoksa
