* HOKSA sequencer as sky130_fd_sc_hd cells
* Generated, do not edit: typed out by flow/seq_spice.py from the OpenROAD flow's final
* netlist build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.v
* by the command: python3 flow/seq_spice.py build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.v --spef build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.spef -o cells/hoksa_seq.spice
* Tap and fill cells are physical only: the kit's subcircuits of them hold no device, and
* the flow's final netlist leaves them out, so this one does too. The kit's cells below carry
* no junction areas, as the kit gives them. The wires are the flow's SPEF
* build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.spef
* as capacitance alone, to VSS for each net's ground part and between nets for their
* coupling (63.6 fF over 43 nets). Nothing here is extracted from the cells' layout.
.subckt hoksa_seq VDD VSS clk rst_n en gain0 gain1 bias_en run ready selb selc
X_17_ gain_sync_0_ VSS VSS VDD VDD _04_ sky130_fd_sc_hd__inv_1
X_18_ gain_0_ VSS VSS VDD VDD _05_ sky130_fd_sc_hd__inv_2
X_19_ _04_ _05_ VSS VSS VDD VDD _06_ sky130_fd_sc_hd__nand2_1
X_20_ gain_sync_0_ gain_0_ VSS VSS VDD VDD _07_ sky130_fd_sc_hd__nand2_1
X_21_ _06_ _07_ VSS VSS VDD VDD _08_ sky130_fd_sc_hd__nand2_1
X_22_ gain_sync_1_ VSS VSS VDD VDD _09_ sky130_fd_sc_hd__inv_1
X_23_ selc VSS VSS VDD VDD _10_ sky130_fd_sc_hd__inv_1
X_24_ _09_ _10_ VSS VSS VDD VDD _11_ sky130_fd_sc_hd__nand2_1
X_25_ gain_sync_1_ selc VSS VSS VDD VDD _12_ sky130_fd_sc_hd__nand2_1
X_26_ _11_ _12_ VSS VSS VDD VDD _13_ sky130_fd_sc_hd__nand2_2
X_27_ _08_ _13_ VSS VSS VDD VDD _00_ sky130_fd_sc_hd__and2_1
X_28_ en rst_n VSS VSS VDD VDD active_n sky130_fd_sc_hd__nand2_1
X_29_ active_n VSS VSS VDD VDD net1 sky130_fd_sc_hd__inv_1
X_30_ hold_1_ net2 VSS VSS VDD VDD _14_ sky130_fd_sc_hd__nand2_1
X_31_ _14_ VSS VSS VDD VDD _15_ sky130_fd_sc_hd__inv_1
X_32_ _08_ _13_ _15_ VSS VSS VDD VDD ready_n sky130_fd_sc_hd__nand3_2
X_33_ active_n ready_n VSS VSS VDD VDD ready sky130_fd_sc_hd__nor2_2
X_34_ _05_ _10_ VSS VSS VDD VDD selb sky130_fd_sc_hd__nand2_1
X_35_ _08_ _13_ hold_0_ VSS VSS VDD VDD _01_ sky130_fd_sc_hd__and3_1
X_36_ gain_sync_0_ _09_ _12_ VSS VSS VDD VDD _02_ sky130_fd_sc_hd__o21ai_0
X_37_ _05_ gain_sync_1_ _04_ VSS VSS VDD VDD _03_ sky130_fd_sc_hd__a21oi_1
Xclkbuf_0_clk clk VSS VSS VDD VDD clknet_0_clk sky130_fd_sc_hd__clkbuf_2
Xclkbuf_1_0__f_clk clknet_0_clk VSS VSS VDD VDD clknet_1_0__leaf_clk sky130_fd_sc_hd__clkbuf_2
Xclkbuf_1_1__f_clk clknet_0_clk VSS VSS VDD VDD clknet_1_1__leaf_clk sky130_fd_sc_hd__clkbuf_2
Xclkload0 clknet_1_1__leaf_clk VSS VSS VDD VDD clkload0_Y_open sky130_fd_sc_hd__clkinv_2
Xgain_0___DFFE_PN0P_ clknet_1_0__leaf_clk _03_ net1 VSS VSS VDD VDD gain_0_ sky130_fd_sc_hd__dfrtp_1
Xgain_1___DFFE_PN0P_ clknet_1_1__leaf_clk _02_ net1 VSS VSS VDD VDD selc sky130_fd_sc_hd__dfrtp_1
Xgain_meta_0___DFF_PN0_ clknet_1_0__leaf_clk gain0 net1 VSS VSS VDD VDD gain_meta_0_ sky130_fd_sc_hd__dfrtp_1
Xgain_meta_1___DFF_PN0_ clknet_1_0__leaf_clk gain1 net1 VSS VSS VDD VDD gain_meta_1_ sky130_fd_sc_hd__dfrtp_1
Xgain_sync_0___DFF_PN0_ clknet_1_0__leaf_clk gain_meta_0_ net1 VSS VSS VDD VDD gain_sync_0_ sky130_fd_sc_hd__dfrtp_1
Xgain_sync_1___DFF_PN0_ clknet_1_0__leaf_clk gain_meta_1_ net1 VSS VSS VDD VDD gain_sync_1_ sky130_fd_sc_hd__dfrtp_1
Xhold_0___DFF_NN0_ clknet_1_1__leaf_clk _00_ net2 VSS VSS VDD VDD hold_0_ sky130_fd_sc_hd__dfrtn_1
Xhold_1___DFF_NN0_ clknet_1_1__leaf_clk _01_ net2 VSS VSS VDD VDD hold_1_ sky130_fd_sc_hd__dfrtn_1
Xplace2 net1 VSS VSS VDD VDD bias_en sky130_fd_sc_hd__buf_1
Xplace3 net2 VSS VSS VDD VDD run sky130_fd_sc_hd__buf_1
Xwarm_0___DFF_PN0_ clknet_1_0__leaf_clk net net1 VSS VSS VDD VDD warm_0_ sky130_fd_sc_hd__dfrtp_1
Xwarm_0___DFF_PN0__1 VSS VSS VDD VDD net warm_0___DFF_PN0__1_LO_open sky130_fd_sc_hd__conb_1
Xwarm_1___DFF_PN0_ clknet_1_0__leaf_clk warm_0_ net1 VSS VSS VDD VDD warm_1_ sky130_fd_sc_hd__dfrtp_1
Xwarm_2___DFF_PN0_ clknet_1_1__leaf_clk warm_1_ net1 VSS VSS VDD VDD net2 sky130_fd_sc_hd__dfrtp_1

* wires
Cw__00_ _00_ VSS 0.9177f
Cw__01_ _01_ VSS 0.254f
Cw__02_ _02_ VSS 0.4801f
Cw__03_ _03_ VSS 0.9427f
Cw__04_ _04_ VSS 0.5772f
Cw__05_ _05_ VSS 0.8373f
Cw__06_ _06_ VSS 0.2986f
Cw__07_ _07_ VSS 0.3326f
Cw__08_ _08_ VSS 1.249f
Cw__09_ _09_ VSS 0.3556f
Cw__10_ _10_ VSS 1.316f
Cw__11_ _11_ VSS 0.4674f
Cw__12_ _12_ VSS 0.5974f
Cw__13_ _13_ VSS 1.26f
Cw__14_ _14_ VSS 0.1769f
Cw__15_ _15_ VSS 0.7504f
Cw_active_n active_n VSS 1.305f
Cw_bias_en bias_en VSS 0.2677f
Cw_clk clk VSS 2.102f
Cw_clknet_0_clk clknet_0_clk VSS 3.091f
Cw_clknet_1_0__leaf_clk clknet_1_0__leaf_clk VSS 6.187f
Cw_clknet_1_1__leaf_clk clknet_1_1__leaf_clk VSS 3.753f
Cw_en en VSS 0.332f
Cw_gain0 gain0 VSS 1.055f
Cw_gain1 gain1 VSS 0.5116f
Cw_gain_0_ gain_0_ VSS 0.3229f
Cw_gain_meta_0_ gain_meta_0_ VSS 0.23f
Cw_gain_meta_1_ gain_meta_1_ VSS 0.7507f
Cw_gain_sync_0_ gain_sync_0_ VSS 1.708f
Cw_gain_sync_1_ gain_sync_1_ VSS 1.284f
Cw_hold_0_ hold_0_ VSS 0.241f
Cw_hold_1_ hold_1_ VSS 0.2952f
Cw_net net VSS 0.266f
Cw_net1 net1 VSS 8.901f
Cw_net2 net2 VSS 3.018f
Cw_ready ready VSS 0.8514f
Cw_ready_n ready_n VSS 1.272f
Cw_rst_n rst_n VSS 0.36f
Cw_run run VSS 1.932f
Cw_selb selb VSS 0.9807f
Cw_selc selc VSS 2.597f
Cw_warm_0_ warm_0_ VSS 0.1053f
Cw_warm_1_ warm_1_ VSS 0.1266f
Cc__00____08_ _00_ _08_ 0.1105f
Cc__00___clknet_0_clk _00_ clknet_0_clk 0.05564f
Cc__00___clknet_1_1__leaf_clk _00_ clknet_1_1__leaf_clk 0.07079f
Cc__01____13_ _01_ _13_ 0.03731f
Cc__01___clknet_1_1__leaf_clk _01_ clknet_1_1__leaf_clk 0.03068f
Cc__02___gain_sync_1_ _02_ gain_sync_1_ 0.217f
Cc__02___selc _02_ selc 0.1335f
Cc__03___clknet_1_0__leaf_clk _03_ clknet_1_0__leaf_clk 0.03397f
Cc__03___gain_sync_1_ _03_ gain_sync_1_ 0.2837f
Cc__04____05_ _04_ _05_ 0.2693f
Cc__04____06_ _04_ _06_ 0.06085f
Cc__04____07_ _04_ _07_ 0.05412f
Cc__04___gain_0_ _04_ gain_0_ 0.1124f
Cc__04___gain_sync_0_ _04_ gain_sync_0_ 0.1659f
Cc__04___gain_sync_1_ _04_ gain_sync_1_ 0.09225f
Cc__05____10_ _05_ _10_ 0.2213f
Cc__05___gain_0_ _05_ gain_0_ 0.03179f
Cc__05___gain_sync_0_ _05_ gain_sync_0_ 0.08975f
Cc__05___gain_sync_1_ _05_ gain_sync_1_ 0.03008f
Cc__06____07_ _06_ _07_ 0.06085f
Cc__06___gain_sync_0_ _06_ gain_sync_0_ 0.005048f
Cc__07___clknet_1_1__leaf_clk _07_ clknet_1_1__leaf_clk 0.2033f
Cc__07___gain_sync_0_ _07_ gain_sync_0_ 0.03569f
Cc__08____13_ _08_ _13_ 0.4611f
Cc__08___clknet_1_1__leaf_clk _08_ clknet_1_1__leaf_clk 0.3447f
Cc__08___hold_0_ _08_ hold_0_ 0.09918f
Cc__09____10_ _09_ _10_ 0.04681f
Cc__09____12_ _09_ _12_ 0.03397f
Cc__09___gain_sync_0_ _09_ gain_sync_0_ 0.01904f
Cc__09___gain_sync_1_ _09_ gain_sync_1_ 0.202f
Cc__10___clknet_1_1__leaf_clk _10_ clknet_1_1__leaf_clk 0.3809f
Cc__10___net1 _10_ net1 0.05819f
Cc__10___selb _10_ selb 0.01438f
Cc__11____12_ _11_ _12_ 0.1145f
Cc__12___gain_sync_1_ _12_ gain_sync_1_ 0.1165f
Cc__12___selc _12_ selc 0.03001f
Cc__13___clknet_1_1__leaf_clk _13_ clknet_1_1__leaf_clk 0.02526f
Cc__13___hold_0_ _13_ hold_0_ 0.03179f
Cc__14____15_ _14_ _15_ 0.06879f
Cc__14___hold_1_ _14_ hold_1_ 0.02825f
Cc__14___net1 _14_ net1 0.009556f
Cc__15___hold_1_ _15_ hold_1_ 0.01072f
Cc__15___net1 _15_ net1 0.005844f
Cc__15___net2 _15_ net2 0.005669f
Cc__15___ready_n _15_ ready_n 0.3603f
Cc_active_n__net1 active_n net1 0.02469f
Cc_bias_en__clk bias_en clk 0.3472f
Cc_bias_en__gain1 bias_en gain1 0.3477f
Cc_bias_en__net1 bias_en net1 0.009124f
Cc_clk__clknet_0_clk clk clknet_0_clk 0.3176f
Cc_clk__clknet_1_0__leaf_clk clk clknet_1_0__leaf_clk 0.03777f
Cc_clk__gain1 clk gain1 0.009711f
Cc_clknet_0_clk__clknet_1_0__leaf_clk clknet_0_clk clknet_1_0__leaf_clk 0.1996f
Cc_clknet_0_clk__clknet_1_1__leaf_clk clknet_0_clk clknet_1_1__leaf_clk 0.04894f
Cc_clknet_0_clk__net1 clknet_0_clk net1 0.03756f
Cc_clknet_1_0__leaf_clk__gain0 clknet_1_0__leaf_clk gain0 0.07621f
Cc_clknet_1_0__leaf_clk__gain_meta_1_ clknet_1_0__leaf_clk gain_meta_1_ 0.123f
Cc_clknet_1_0__leaf_clk__net1 clknet_1_0__leaf_clk net1 0.1572f
Cc_clknet_1_0__leaf_clk__warm_0_ clknet_1_0__leaf_clk warm_0_ 0.03016f
Cc_clknet_1_1__leaf_clk__gain_sync_0_ clknet_1_1__leaf_clk gain_sync_0_ 0.005682f
Cc_clknet_1_1__leaf_clk__net1 clknet_1_1__leaf_clk net1 0.1007f
Cc_clknet_1_1__leaf_clk__net2 clknet_1_1__leaf_clk net2 0.04526f
Cc_clknet_1_1__leaf_clk__selc clknet_1_1__leaf_clk selc 0.09818f
Cc_en__rst_n en rst_n 0.2784f
Cc_gain1__net1 gain1 net1 0.0701f
Cc_gain_0___gain_sync_0_ gain_0_ gain_sync_0_ 0.06278f
Cc_gain_0___gain_sync_1_ gain_0_ gain_sync_1_ 0.2115f
Cc_gain_meta_0___net1 gain_meta_0_ net1 0.1366f
Cc_gain_meta_1___net1 gain_meta_1_ net1 0.06927f
Cc_gain_sync_0___gain_sync_1_ gain_sync_0_ gain_sync_1_ 0.1076f
Cc_gain_sync_1___selc gain_sync_1_ selc 0.01877f
Cc_hold_1___net2 hold_1_ net2 0.1154f
Cc_net1__net2 net1 net2 0.0649f
Cc_net1__selc net1 selc 0.431f
Cc_net1__warm_0_ net1 warm_0_ 0.03016f
Cc_net1__warm_1_ net1 warm_1_ 0.1039f
Cc_net2__run net2 run 0.01438f
Cc_ready__ready_n ready ready_n 0.01056f
Cc_ready__rst_n ready rst_n 0.3295f
.ends hoksa_seq

* the kit's cells, copied from sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_199_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_113_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y B1 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR A2 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y A1 a_199_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
X0 VGND a_59_75# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A a_59_75# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 a_59_75# A a_145_75# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_59_75# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 a_145_75# B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 VPWR a_59_75# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__and3_1 A B C VGND VNB VPB VPWR X
X0 a_181_47# C VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 VPWR B a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_109_47# B a_181_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 a_27_47# A a_109_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 a_27_47# C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends

.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X
X0 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__clkinv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
X0 a_1270_413# a_1283_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR a_543_47# a_761_289# VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
X2 VGND a_543_47# a_761_289# VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
X3 VGND D a_448_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 a_1108_47# a_27_47# a_1270_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 VGND a_1283_21# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 a_1217_47# a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 a_448_47# a_193_47# a_543_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X8 a_448_47# a_27_47# a_543_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X9 a_543_47# a_27_47# a_639_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X10 a_1108_47# a_193_47# a_1217_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X11 a_1462_47# a_1108_47# a_1283_21# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X12 a_543_47# a_193_47# a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X13 a_805_47# RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X14 a_761_289# a_27_47# a_1108_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X15 VPWR RESET_B a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X16 VGND a_27_47# a_193_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X17 a_27_47# CLK_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X18 a_27_47# CLK_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X20 VPWR a_27_47# a_193_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X21 a_1283_21# a_1108_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X22 VGND RESET_B a_1462_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X23 VPWR D a_448_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X24 a_651_413# a_761_289# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X25 a_761_289# a_193_47# a_1108_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X26 VPWR RESET_B a_1283_21# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X27 a_639_47# a_761_289# a_805_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_1270_413# a_1283_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR a_543_47# a_761_289# VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
X2 VGND a_543_47# a_761_289# VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
X3 VGND D a_448_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 a_1108_47# a_193_47# a_1270_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 VGND a_1283_21# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 a_1217_47# a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 a_448_47# a_27_47# a_543_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X8 a_448_47# a_193_47# a_543_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X9 a_543_47# a_193_47# a_639_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X10 a_1108_47# a_27_47# a_1217_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X11 a_1462_47# a_1108_47# a_1283_21# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X12 a_543_47# a_27_47# a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X13 a_805_47# RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X14 a_761_289# a_193_47# a_1108_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X15 VPWR RESET_B a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X16 VGND a_27_47# a_193_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X17 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X18 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X20 VPWR a_27_47# a_193_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X21 a_1283_21# a_1108_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X22 VGND RESET_B a_1462_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X23 VPWR D a_448_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X24 a_651_413# a_761_289# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X25 a_761_289# a_27_47# a_1108_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X26 VPWR RESET_B a_1283_21# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X27 a_639_47# a_761_289# a_805_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_2 A B VGND VNB VPB VPWR Y
X0 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND B a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_27_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand3_2 A B C VGND VNB VPB VPWR Y
X0 a_277_47# C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_277_47# B a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_27_47# B a_277_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VGND C a_277_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X10 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X11 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nor2_2 A B VGND VNB VPB VPWR Y
X0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y B a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 a_27_297# B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_27_297# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__o21ai_0 A1 A2 B1 VGND VNB VPB VPWR Y
X0 VGND A2 a_32_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 a_32_47# B1 Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_32_47# A1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 VPWR A1 a_120_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X5 a_120_369# A2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
