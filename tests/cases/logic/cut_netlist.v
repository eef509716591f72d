module trsw_seq(clk, rst_n, tx, rx, att, sleep, tx_on, rx_on, att_on, sh_on, pa_en);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  sky130_fd_sc_hd__dfrtp_1 _38_ (
    .CLK(clk),
    .D(_04_),
