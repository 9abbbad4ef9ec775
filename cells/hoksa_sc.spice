* hoksa_sc sampling network
.subckt hoksa_sc VDD VSS VIN VCM X OUT P1 P1B P1E P1EB P2 P2B

* S1 VIN to B on P1
* 2/0.15 and 4/0.35: 6.3 kohm worst (0.8 V, ss_cold) against 10 kohm, so the
* tracking tau with the 1 kohm source on C_S stays under 8 ns
xs1n VIN P1 B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xs1p VIN P1B B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* S2 VCM to B on P2
* 8/0.15 and 16/0.35: under 2 kohm at 0.8 V ss_cold, so R_B C_S <= 3 ns with
* the 500 ohm VCM source
xs2n VCM P2 B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xs2p VCM P2B B VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* S3 X to OUT on P1E
* only 0.8 V passes: 1/0.15 gives 34 uS and 2/0.35 gives 33 uS at ss_cold, so
* about 15 kohm against 20 kohm
xs3n X P1E OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xs3p X P1EB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* S3 half-size dummies on X, driven by the opposite phase
* they take back the half channel and the overlap charge that S3 leaves on X, so
* S3's VDD-dependent charge over (C_S + C_F) stays under the -65 dB budget: the
* switches bench prints s3_inj_supply_db, -83 to -106 dB over the corners
xs3dn X P1EB X VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xs3dp X P1E X VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* C_S 1 pF, top plate on X
* four 250 fF units, 11.03 um square: 2 fF/um2 on (w + 0.15)(l + 0.15)
* first terminal c0 is the capm top plate, second c1 the met3 bottom plate
xcs1 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs3 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs4 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* C_F 1 pF, top plate on X
* same units as C_S, so the ratio is set by unit count alone
xcf1 X OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf2 X OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf3 X OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf4 X OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* C_L 5.5 pF load at OUT
* noise budget with the mirror gain B = 2: C_out about 6.7 pF in hold (cap typical), so the
* noise bench reads 233 uV at ss_hot and 277 uV at ff_hot on the schematic (5.0 pF read 286 uV),
* 236 and 283 uV with the OTA and bias extracted; four 1.375 pF units, 26.07 um square; bottom
* plate on VSS keeps the substrate off OUT
xcl1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07
xcl2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07
xcl3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07
xcl4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07

* wire and bottom-plate loads
* met3 bottom plates about 12 aF/um2 on 4 x 125 um2, 6 fF per array
* B: C_S bottom plates plus 60 um to S1 and S2
cw_b B VSS 12f
* X: 80 um from the arrays' top plates to S3 and the OTA input
cw_x X VSS 8f
* OUT: C_F bottom plates plus 140 um to S3, C_L and the pin
cw_out OUT VSS 20f
.ends hoksa_sc
