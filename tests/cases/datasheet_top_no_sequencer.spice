* top cell ports before the sequencer
.subckt hoksa VDD VSS VIN VCM IBIAS CLK EN OUT HOLD HOLDB
xbias VDD VSS IBIAS EN nbias ncas pcas hoksa_bias
.ends hoksa
