* hoksa_clkgen non-overlapping phase generator
.subckt hoksa_clkgen VDD VSS CLK EN P1 P1B P1E P1EB P2 P2B HOLD HOLDB

* input: sreq = CLK or not EN (sample request), hreq its inverse
* CLK high asks for sample (P1E, P1), low for hold (P2); EN low holds sample
* regular-threshold devices at minimum L; p/n width ratio 2 for balanced edges
xic_n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xic_p clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NAND2 (clkb, EN): series NMOS doubled
xis_n1 sreq clkb sn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xis_n2 sn EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xis_p1 sreq clkb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xis_p2 sreq EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xih_n hreq sreq VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xih_p hreq sreq VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* P1 branch: n1 = NOR(hreq, P2)
* cross-coupled NOR pair: each phase rises only after the other's last driver has fallen,
* so the pair has one DC state for any steady CLK and EN (defined from power-up)
* series PMOS at 4 times the NMOS width: the NOR's rising edge starts each phase
xn1_n1 n1 hreq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_n2 n1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_p1 n1p hreq VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn1_p2 n1 P2 n1p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* a1 = not n1
xa1_n a1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa1_p a1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* P1E and P1EB drivers, tapped ahead of P1's delay, so P1E falls one delay before P1 (S3 opens first)
* S3 gates (1/0.15 and 2/0.35, with dummies) plus 15 fF wire, about 25 fF
xp1e_n P1E a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1e_p P1E a1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1eb_n P1EB n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1eb_p P1EB n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* delay: long-channel inverter into 45 fF, then a squaring inverter
* 0.42/2 and 0.84/2 into 45 fF (4.6 um MIM): gaps of 3.4 ns at ff, 1.98 V, -40 C and 12.3 ns at
* ss_cold, P1E lead 1.24 ns at ff, 1.98 V, -40 C (clkgen bench); 34 fF left that lead 1.04 ns
xd1_n dl1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1_p dl1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd1 dl1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xq1_n sq1 dl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1_p sq1 dl1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt1_n t1 sq1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt1_p t1 sq1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* P1 and P1B drivers: S1 gates (2/0.15 and 4/0.35) plus 15 fF wire and the NOR input, about 30 fF
xp1_n P1 sq1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_p P1 sq1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b_n P1B t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b_p P1B t1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P2 branch: n2 = NOR(sreq, P1), the mirror of the P1 branch
xn2_n1 n2 sreq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_n2 n2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_p1 n2p sreq VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn2_p2 n2 P1 n2p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xa2_n a2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2_p a2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2_n dl2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2_p dl2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd2 dl2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xq2_n sq2 dl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2_p sq2 dl2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2_n t2 sq2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2_p t2 sq2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* P2 and P2B drivers: S2 gates (8/0.15 and 16/0.35, about 20 and 50 fF) plus 15 fF wire
* 2/0.15 and 4/0.15 give edges well under 2 ns at ss_cold
xp2_n P2 sq2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2_p P2 sq2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2b_n P2B t2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2b_p P2B t2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HOLD: hb = NAND(P2, hreq), then complementary drivers for the ADC switch
* hreq follows CLK without the delay, so HOLD falls a delay before P2 falls, and rises only
* after P2 has risen (the ADC samples before S2 opens)
xh_n1 hb P2 hn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh_n2 hn hreq VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh_p1 hb P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh_p2 hb hreq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh1_n h1 hb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh1_p h1 hb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* HOLD and HOLDB drivers: an ADC switch of about 4/0.15 and 8/0.35 plus a pin wire, 40 fF
xho_n HOLD hb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_p HOLD hb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhb_n HOLDB h1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhb_p HOLDB h1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads inside the block, estimated at 0.1 fF/um: 20 um between gates, 40 um for the
* cross-couplings from the far drivers back to the NORs
cw_sreq sreq VSS 2f
cw_hreq hreq VSS 4f
cw_n1 n1 VSS 2f
cw_n2 n2 VSS 2f
cw_a1 a1 VSS 2f
cw_a2 a2 VSS 2f
cw_fb1 P1 VSS 4f
cw_fb2 P2 VSS 4f
.ends hoksa_clkgen
