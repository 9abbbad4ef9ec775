* hoksa_clkgen non-overlapping phase generator
.subckt hoksa_clkgen VDD VSS CLK EN P1 P1B P1E P1EB P2 P2B HOLD HOLDB SELB SELC
+ PB1 PB1B PB2 PC1 PC1B PC2 GB GBN GC GCN

* SELB and SELC: the sequencer's gain selects (group B used at G = 2 and 4, group C at G = 4), which
* change just after CLK rises; latches open while P1 is high pass them on only once HOLD has fallen
* and P2 has opened (finding G3), and hold them through the hold phase. PB1 ... PC2 are the groups'
* copies of P1, P1B and P2 (their S2s are NMOS alone), gated by the latched selects; GB, GBN, GC,
* GCN the static selects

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

* gain-select latches, transparent while P1 is high (t1 high, sq1 low), closed otherwise; with EN
* low the generator holds sample, so the latches pass the sequencer's reset value (gain 1)
* minimum devices: they switch once a gain change, and only the gating gates load them
xlb_tn SELB t1 mb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb_tp SELB sq1 mb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb_in lbn mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb_ip lbn mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlb_fn lb lbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb_fp lb lbn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlb_kn lb sq1 mb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb_kp lb t1 mb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlc_tn SELC t1 mc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlc_tp SELC sq1 mc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlc_in lcn mc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlc_ip lcn mc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlc_fn lc lcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlc_fp lc lcn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlc_kn lc sq1 mc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlc_kp lc t1 mc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* group phases, each gated from its parent's own nodes so that it lies inside the parent:
* an active-high copy is NOR3(pre-driver, parent's active-low phase, inverted select): it rises only
* once the parent's active-low phase has fallen, an inverter after the parent rose, and falls on the
* pre-driver's rise through a pull-down four times the parent driver's strength for its load, so
* ahead of the parent; an active-low copy is NAND3(parent's inverted pre-driver, select, the
* active-high copy): it falls only once the active-high copy has risen, and rises on the inverted
* pre-driver's fall through a pull-up twice the parent's strength for its load. The clkgen bench
* prints the smallest margin inside the parents at every corner.
* group B, S1 (1/0.15 and 2/0.35 gates plus 15 fF wire, about 17 and 21 fF, against P1's 35 fF)
xpb1_n1 PB1 sq1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1_n2 PB1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb1_n3 PB1 lbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb1_p1 pb1p lbn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpb1_p2 pb1q P1B pb1p VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpb1_p3 PB1 sq1 pb1q VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpb1b_n1 PB1B t1 pb1bn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1b_n2 pb1bn lb pb1bm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1b_n3 pb1bm PB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1b_p1 PB1B t1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1b_p2 PB1B lb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb1b_p3 PB1B PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* group B, S2 (an 8/0.15 NMOS gate plus wire, about 27 fF, against P2's 45 fF); the groups' S2 have
* no PMOS, so P2B has no gated copy
xpb2_n1 PB2 sq2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2_n2 PB2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb2_n3 PB2 lbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb2_p1 pb2p lbn VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb2_p2 pb2q P2B pb2p VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb2_p3 PB2 sq2 pb2q VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* group C: the same gates, since its switches are group B's
xpc1_n1 PC1 sq1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1_n2 PC1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc1_n3 PC1 lcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc1_p1 pc1p lcn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpc1_p2 pc1q P1B pc1p VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpc1_p3 PC1 sq1 pc1q VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpc1b_n1 PC1B t1 pc1bn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc1b_n2 pc1bn lc pc1bm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc1b_n3 pc1bm PC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc1b_p1 PC1B t1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc1b_p2 PC1B lc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc1b_p3 PC1B PC1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2_n1 PC2 sq2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc2_n2 PC2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc2_n3 PC2 lcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc2_p1 pc2p lcn VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc2_p2 pc2q P2B pc2p VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc2_p3 PC2 sq2 pc2q VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* static selects for the ties and the load switches: GB = lb, GBN its inverse, each driving a load
* switch's gate (16/0.15 or 32/0.35, 25 or 100 fF) and 15 fF of wire; they switch only inside a
* sample phase, so 1/0.15 and 2/0.15 settle them in a few ns
xgb_n GB lbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgb_p GB lbn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbn_n GBN lb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgbn_p GBN lb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc_n GC lcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc_p GC lcn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgcn_n GCN lc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcn_p GCN lc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* the pre-driver nodes run on 20 um to the group gates and latches
cw_sq1 sq1 VSS 2f
cw_t1 t1 VSS 2f
cw_sq2 sq2 VSS 2f
cw_t2 t2 VSS 2f
.ends hoksa_clkgen
