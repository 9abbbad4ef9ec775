* hoksa_ota symmetrical cascode OTA
.subckt hoksa_ota VDD VSS INP INN OUT NBIAS NCAS PCAS
* finger counts and junction areas as drawn in layout/hoksa_ota.py (each finger takes half of a
* diffusion it shares, as Magic extracts it)

* tail
* 20 uA from NBIAS (bias diode W=5 L=1 at 5 uA, ratio 4 by width), so I_b = 10 uA a side;
* L=1 keeps Vdsat near 70 mV for the ss_cold tail headroom; four 5/1 fingers: its V_DS of 0.16
* to 0.25 V against the diode's 0.65 V leaves it 18.4 to 20.1 uA over the corners (ota bench)
xm0 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* input pair
* W/L 44/0.7 at 10 uA: weak inversion, gm/ID near 17 at ss_hot, gate area held so C_X stays in
* its 0.15 pF budget; sigma(dVT) = 3.4/sqrt(30.8) = 0.61 mV; the width also lowers Vgs, so the
* tail keeps Vdsat + 50 mV at ss_cold
xm1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=44 l=0.7 nf=4 ad=6.38 as=6.38 pd=45.16 ps=45.16
xm2 d2 INP tail VSS sky130_fd_pr__nfet_01v8 w=44 l=0.7 nf=4 ad=6.38 as=6.38 pd=45.16 ps=45.16

* PMOS diodes, low-voltage cascoded
* W/L 24/1 (two 12/1 units) at 10 uA: gm/ID near 13, for mirror offset and noise; Vsg below
* 1.2 V at ss_cold for M1's drain. The mirror gate sits on the cascode's drain, so every PMOS
* mirror device sees the same Vsd (no VDD-following Vds)
xm3 s3 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3c d1 PCAS s3 VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74
xm4 s4 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4c d2 PCAS s4 VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74

* inner mirror A1 = B = 2 into the NMOS diode
* four 12/1 units against the diode's two, each device and cascode at the diode's density; every
* unit drawn at the same distances to its diffusion's ends, as the kit's stress model (sa, sb)
* reads them (benches/stress.sp, on the layout's per-finger netlist)
xm5 s5 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xm5c d5 PCAS s5 VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48

* output source A3 = B = 2
* Gm = B gm1 and I_slew = 2 B I_b = 40 uA; OTA current (2 + 2B) I_b = 60 uA. B = 2 is the
* fastest settling that keeps the supply row 8 uA in hand (sizing/size_ota.py, mirror gain table)
* cascode W/L 96/1 in weak inversion: at OUT = 1.2 V, ss_hot, 1.62 V it keeps 90 mV over V_dsat
* and the mirror device 81 mV (ota bench, first cut at the same density); L = 1 for output
* resistance (L = 2 cost noise, design notes)
xm6 s6 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xm6c OUT PCAS s6 VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48

* NMOS mirror 1 : 1 at B I_b = 20 uA, low-voltage cascoded
* W/L 36/3 (six 6/3 units): gm/ID near 12, Vdsat below 0.2 V at ss_hot; L = 3 lowers the
* model's drain noise at that gm/ID by a tenth against L = 2; sigma 3.4/sqrt(108) = 0.33 mV
* times gm7/gm1. The gain sits in the PMOS mirrors, where it raises the noise factor least
* and leaves the d5 pole where it was
xm7 s7 d5 VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=3 nf=6 ad=5.22 as=5.22 pd=37.74 ps=37.74
xm7c d5 NCAS s7 VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=6.96 pd=51.48 ps=51.48
xm8 s8 d5 VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=3 nf=6 ad=5.22 as=5.22 pd=37.74 ps=37.74
xm8c OUT NCAS s8 VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=6.96 pd=51.48 ps=51.48
.ends hoksa_ota
