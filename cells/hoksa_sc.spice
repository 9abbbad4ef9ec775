* hoksa_sc sampling network
.subckt hoksa_sc VDD VSS VIN VCM X OUT P1 P1B P1E P1EB P2 P2B PB1 PB1B PB2 PC1 PC1B PC2
+ GB GBN GC GCN

* gain G = C_S / C_F: group A (4 units) alone at G = 1, A + B (8) at G = 2, A + B + C (16) at G = 4
* P1 P1B P2 P2B drive group A; PB1 PB1B PB2 and PC1 PC1B PC2 are the clock generator's gated
* copies for groups B and C, each inside its parent phase, off (PB1B, PC1B high) while the group is
* unused. GB and GC are the latched selects (high: group used), GBN and GCN their inverses,
* static between gain changes: they tie an unused group's plate to X and switch the load at OUT

* group A: S1 VIN to B on P1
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

* group A of C_S, 1 pF, top plate on X
* four 250 fF units, 11.03 um square: 2 fF/um2 on (w + 0.15)(l + 0.15)
* first terminal c0 is the capm top plate, second c1 the met3 bottom plate
xcs1 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs3 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs4 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* group B of C_S, 1 pF on plate BB, used at G = 2 and 4
* an unused group's plate is tied to X, so every junction and overlap on it counts in C_X (budget
* 0.2 pF at G = 1, finding K4): no switch larger than its gain needs, and the S2s folded in two
* fingers with the plate on the shared inner diffusion (half the drain junction of one finger)
* S1 half group A's: tracking tau 12.6 kohm x 1 pF at ss_cold, 13 ns of a 490 ns sample (group A's
* S1 and transmission-gate S2s read C_X 203.1 fF at ss_cold, gain 1; these S1 and the NMOS S2s
* below 195.4 fF, noise bench)
xs1bn VIN PB1 BB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xs1bp VIN PB1B BB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* S2 an lvt NMOS alone: it passes only VCM (0.8 V), 1.7 kohm at ss_cold (R_B C_S = 1.7 ns), and an
* unused plate tied to X then carries no PMOS, whose n-well junction and VDD-high gate coupled VDD
* into X: C(VDD, X) at gain 1 read 9.0 fF with transmission gates, 5.3 fF now (ff_hot, hold), 2.7 fF
* at gain 4; the 10 kHz supply rejection had fallen from 64.8 to 61.2 dB at ff_hot (design notes)
xs2bn VCM PB2 BB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=1.16 pd=17.16 ps=8.58 nf=2
* tie: an unused group's plate held at X by a static switch, so the group holds no charge and its
* 1 pF leaves X (finding G1: a floating plate pumps charge at 125 C); it only carries the off
* switches' leakage, so the smallest lvt device: 0.42/0.15, tens of kohm at 0.8 V
xtbn BB GBN X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcsb1 X BB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsb2 X BB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsb3 X BB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsb4 X BB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* group C of C_S, 2 pF on plate BC, used at G = 4
* S1 and S2 as group B's on twice the plate: tracking tau 25 ns of a 490 ns sample, R_B C_S about
* 3.4 ns at ss_cold against a hold tau of 56 ns at G = 4; group A's sizes would add their junctions
* to C_X at G = 1 and 2
xs1cn VIN PC1 BC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xs1cp VIN PC1B BC VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xs2cn VCM PC2 BC VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=1.16 pd=17.16 ps=8.58 nf=2
xtcn BC GCN X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcsc1 X BC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsc2 X BC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsc3 X BC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsc4 X BC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsc5 X BC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsc6 X BC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsc7 X BC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsc8 X BC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* C_F 1 pF, top plate on X
* same units as C_S, so the ratio is set by unit count alone
xcf1 X OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf2 X OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf3 X OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf4 X OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* C_L 5.5 pF load at OUT at G = 1, 3.5 pF at G = 2, 2.0 pF at G = 4 (sizing/size_gain.py)
* the noise row at G = 1 wants C_out about 6.7 pF in hold (5.0 pF read 286 uV at ff_hot); tau =
* C_out / (beta Gm) at G = 4 (beta 0.195) allows about 3.9 pF at ss_hot, so 2 pF is hardwired and
* the rest switched, each switched part behind a transmission gate (finding G2: switching all of it
* costs the gain-1 noise row the switch's kT/C share and a wider band); MIM top plate on the OUT
* side, bottom plate on VSS keeps the substrate off OUT
* hardwired, two 1 pF units, 22.21 um square
xcl1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* on at G = 1 and 2 (group C unused): 1.5 pF, 27.24 um square, as much as G = 2 settles with
* (320 ns at ss_hot in the sizing table) for G = 2's noise
xcl3 LD2 VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
* on at G = 1 (group B unused): two 1 pF units
xcl4 LD1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl5 LD1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* load switches: lvt TGs as S2 (8/0.15 and 16/0.35), about 0.6 kohm at ss, so R_sw C_L is about
* 1.3 ns against a hold tau of 46 ns; an on switch's channel, about 60 fF to its static gates, loads
* OUT at G = 1 (16/0.15 and 32/0.35 read 341 ns of rising settling at ss_hot, the load wired
* straight 324 ns, design notes), and its own noise is 22 uV at ff_hot (noise bench)
xl1n OUT GBN LD1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xl1p OUT GB LD1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xl2n OUT GCN LD2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xl2p OUT GC LD2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* wire and bottom-plate loads
* met3 bottom plates about 12 aF/um2 on 4 x 125 um2, 6 fF per array
* B: C_S bottom plates plus 60 um to S1 and S2
cw_b B VSS 12f
* BB: group B's plates plus 60 um to its S1, S2 and tie; BC: group C's eight plates (12 fF) plus
* 60 um
cw_bb BB VSS 12f
cw_bc BC VSS 18f
* X: 80 um from the arrays' top plates to S3 and the OTA input, and 40 um on to the ties
cw_x X VSS 8f
cw_xt X VSS 4f
* load nodes: 30 um from each switch to its units
cw_ld1 LD1 VSS 3f
cw_ld2 LD2 VSS 3f
* OUT: C_F bottom plates plus 140 um to S3, C_L and the pin
cw_out OUT VSS 20f
.ends hoksa_sc
