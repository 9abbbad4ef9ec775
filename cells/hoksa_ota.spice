* hoksa_ota symmetrical cascode OTA

* Ib = 7 uA a side, tail 2 Ib, inner mirror A1 = 1, output mirror A3 = 1.5
* Gm = A3 gm1, I_slew = 2 A3 Ib = 21 uA; OTA current (2 + A1 + A3) Ib = 31.5 uA
.subckt hoksa_ota VDD VSS INP INN OUT NBIAS NCAS PCAS

* tail
* 14 uA from NBIAS (bias diode W=5 L=1 at 5 uA, ratio 2.8 by width); L=1 keeps Vdsat near 70 mV for the ss_cold tail headroom
xm0 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=2.03 as=4.06 pd=16.58 ps=33.16

* input pair
* W/L 32/1 at 7 uA: weak inversion, gm/ID near 17 at ss_hot; sigma(dVT) = 3.4/sqrt(32) = 0.60 mV
* width also lowers Vgs, so the tail keeps Vdsat + 50 mV at ss_cold
xm1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=36.58 ps=54.87
xm2 d2 INP tail VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=36.58 ps=54.87

* PMOS diodes, low-voltage cascoded
* W/L 16/1: gm/ID near 13, half the pair's, for mirror offset and noise; Vsg below 1.2 V at ss_cold for M1's drain
* the mirror gate sits on the cascode's drain, so every PMOS mirror device sees the same Vsd (no VDD-following Vds)
xm3 s3 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xm3c d1 PCAS s3 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=36.58 ps=54.87
xm4 s4 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xm4c d2 PCAS s4 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=36.58 ps=54.87

* inner mirror A1 = 1 into the NMOS diode
xm5 s5 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xm5c d5 PCAS s5 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=36.58 ps=54.87

* output source A3 = 1.5
* cascode W/L 48/1: weak inversion, Vdsat near 0.14 V at ss_hot for OUT = 1.2 V at 1.62 V; L = 1 for output resistance (A >= 73 dB)
xm6 s6 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=3.48 as=5.22 pd=27.48 ps=41.22
xm6c OUT PCAS s6 VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=55.16 ps=73.55

* NMOS mirror 1 : 1.5, low-voltage cascoded
* W/L 8/2 at 7 uA: gm/ID near 11 for offset (3.4/sqrt(16) = 0.85 mV times gm7/gm1); Vdsat below 0.2 V at ss_hot
xm7 s7 d5 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=10.58 ps=21.16
xm7c d5 NCAS s7 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.87
xm8 s8 d5 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 ad=1.74 as=2.61 pd=13.74 ps=20.61
xm8c OUT NCAS s8 VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=27.58 ps=36.77

* wire loads, estimated at 0.1 fF/um until drawn
* d1 and d5 cross the cell: 40 um each; OUT to the pin 60 um; tail and d2 20 um
cw_d1 d1 VSS 4f
cw_d2 d2 VSS 2f
cw_d5 d5 VSS 4f
cw_tail tail VSS 2f
cw_out OUT VSS 6f
.ends hoksa_ota
