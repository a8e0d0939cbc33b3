module wasp_seq(clk, en, hold, ready);
  input clk;
  input en;
  output hold
  output ready;
  sky130_fd_sc_hd__dfrtp_1 u0 (.CLK(clk), .D(en), .Q(ready), .RESET_B(en));
endmodule
