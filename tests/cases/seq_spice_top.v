// Test netlist: two kit cells of hoksa_seq's ports, for flow/seq_spice.py; the gain pins and
// the selects are ports alone here, with no cell on them
module hoksa_seq (clk, rst_n, en, gain0, gain1, bias_en, run, ready, selb, selc);
  input clk;
  input rst_n;
  input en;
  input gain0;
  input gain1;
  output bias_en;
  output run;
  output ready;
  output selb;
  output selc;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(en), .B(rst_n), .Y(_0_));
  sky130_fd_sc_hd__inv_1 _2_ (.A(_0_), .Y(bias_en));
  sky130_fd_sc_hd__nor2_1 _3_ (.A(_0_), .B(clk), .Y(run));
  sky130_fd_sc_hd__inv_1 _4_ (.A(run), .Y(ready));
endmodule
