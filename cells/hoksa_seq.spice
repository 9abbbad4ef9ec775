* HOKSA sequencer as sky130_fd_sc_hd cells
* Generated, do not edit: typed out by flow/seq_spice.py from the OpenROAD flow's final
* netlist build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.v
* by the command: python3 flow/seq_spice.py build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.v --spef build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.spef -o cells/hoksa_seq.spice
* Tap and fill cells are physical only: the kit's subcircuits of them hold no device, and
* the flow's final netlist leaves them out, so this one does too. The kit's cells below carry
* no junction areas, as the kit gives them. The wires are the flow's SPEF
* build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.spef
* as capacitance alone, to VSS for each net's ground part and between nets for their
* coupling (25.6 fF over 17 nets). Nothing here is extracted from the cells' layout.
.subckt hoksa_seq VDD VSS clk rst_n en bias_en run ready
X_3_ en rst_n VSS VSS VDD VDD _0_ sky130_fd_sc_hd__nand2_1
X_4_ _0_ VSS VSS VDD VDD bias_en sky130_fd_sc_hd__inv_1
X_5_ hold_1_ run VSS VSS VDD VDD _1_ sky130_fd_sc_hd__nand2_1
X_6_ _0_ _1_ VSS VSS VDD VDD ready sky130_fd_sc_hd__nor2_2
Xclkbuf_0_clk clk VSS VSS VDD VDD clknet_0_clk sky130_fd_sc_hd__clkbuf_2
Xclkbuf_1_0__f_clk clknet_0_clk VSS VSS VDD VDD clknet_1_0__leaf_clk sky130_fd_sc_hd__clkbuf_2
Xclkbuf_1_1__f_clk clknet_0_clk VSS VSS VDD VDD clknet_1_1__leaf_clk sky130_fd_sc_hd__clkbuf_2
Xclkload0 clknet_1_0__leaf_clk VSS VSS VDD VDD clkload0_X_open sky130_fd_sc_hd__clkbuf_2
Xhold_0___DFF_NN0_ clknet_1_1__leaf_clk net run VSS VSS VDD VDD hold_0_ sky130_fd_sc_hd__dfrtn_1
Xhold_0___DFF_NN0__1 VSS VSS VDD VDD net hold_0___DFF_NN0__1_LO_open sky130_fd_sc_hd__conb_1
Xhold_1___DFF_NN0_ clknet_1_1__leaf_clk hold_0_ run VSS VSS VDD VDD hold_1_ sky130_fd_sc_hd__dfrtn_1
Xwarm_0___DFF_PN0_ clknet_1_0__leaf_clk net1 bias_en VSS VSS VDD VDD warm_0_ sky130_fd_sc_hd__dfrtp_1
Xwarm_0___DFF_PN0__2 VSS VSS VDD VDD net1 warm_0___DFF_PN0__2_LO_open sky130_fd_sc_hd__conb_1
Xwarm_1___DFF_PN0_ clknet_1_0__leaf_clk warm_0_ bias_en VSS VSS VDD VDD warm_1_ sky130_fd_sc_hd__dfrtp_1
Xwarm_2___DFF_PN0_ clknet_1_1__leaf_clk warm_1_ bias_en VSS VSS VDD VDD run sky130_fd_sc_hd__dfrtp_1

* wires
Cw__0_ _0_ VSS 0.9987f
Cw__1_ _1_ VSS 0.5416f
Cw_bias_en bias_en VSS 4.48f
Cw_clk clk VSS 3.398f
Cw_clknet_0_clk clknet_0_clk VSS 3.917f
Cw_clknet_1_0__leaf_clk clknet_1_0__leaf_clk VSS 1.356f
Cw_clknet_1_1__leaf_clk clknet_1_1__leaf_clk VSS 3.031f
Cw_en en VSS 0.4433f
Cw_hold_0_ hold_0_ VSS 0.2414f
Cw_hold_1_ hold_1_ VSS 0.2397f
Cw_net net VSS 0.29f
Cw_net1 net1 VSS 0.2404f
Cw_ready ready VSS 0.2273f
Cw_rst_n rst_n VSS 0.2861f
Cw_run run VSS 2.3f
Cw_warm_0_ warm_0_ VSS 0.3583f
Cw_warm_1_ warm_1_ VSS 0.139f
Cc__0___bias_en _0_ bias_en 0.02735f
Cc__1___hold_1_ _1_ hold_1_ 0.03999f
Cc__1___ready _1_ ready 0.01115f
Cc_bias_en__clknet_1_1__leaf_clk bias_en clknet_1_1__leaf_clk 0.06361f
Cc_bias_en__rst_n bias_en rst_n 0.321f
Cc_bias_en__run bias_en run 0.01317f
Cc_bias_en__warm_0_ bias_en warm_0_ 0.02851f
Cc_bias_en__warm_1_ bias_en warm_1_ 0.1968f
Cc_clk__clknet_0_clk clk clknet_0_clk 0.08992f
Cc_clknet_0_clk__clknet_1_0__leaf_clk clknet_0_clk clknet_1_0__leaf_clk 0.133f
Cc_clknet_0_clk__hold_0_ clknet_0_clk hold_0_ 0.03242f
Cc_clknet_1_0__leaf_clk__net1 clknet_1_0__leaf_clk net1 0.07621f
Cc_clknet_1_1__leaf_clk__hold_0_ clknet_1_1__leaf_clk hold_0_ 0.0184f
Cc_clknet_1_1__leaf_clk__net clknet_1_1__leaf_clk net 0.072f
Cc_clknet_1_1__leaf_clk__run clknet_1_1__leaf_clk run 0.9355f
Cc_clknet_1_1__leaf_clk__warm_1_ clknet_1_1__leaf_clk warm_1_ 0.08434f
Cc_en__ready en ready 0.2698f
Cc_en__rst_n en rst_n 0.2881f
Cc_hold_1___run hold_1_ run 0.04984f
Cc_ready__rst_n ready rst_n 0.01779f
Cc_ready__run ready run 0.3169f
.ends hoksa_seq

* the kit's cells, copied from sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X
X0 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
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

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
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
