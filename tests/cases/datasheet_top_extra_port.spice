* top cell with a port that has no description, on a continuation line
.subckt hoksa VDD VSS VIN VCM IBIAS CLK EN RST_N GAIN0 GAIN1 OUT HOLD HOLDB READY
+ TRIM
xbias VDD VSS IBIAS EN nbias ncas pcas hoksa_bias
.ends hoksa
