module trsw_seq (clk,
    rst_n,
    rx,
    tx,
    tx_on);
 input clk;
 input rst_n;
 input rx;
 input tx;
 output tx_on;

 wire _10_;
 wire clknet_0_clk;
 wire net1;
 wire tx_s1;
 wire spare;
 wire tie_lo;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkinv_2 clkload0 (.A(clknet_0_clk));
 sky130_fd_sc_hd__buf_2 input1 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \tx_s1$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(tx),
    .RESET_B(net1),
    .Q(tx_s1));
 sky130_fd_sc_hd__nand2_1 _12_ (.A(tx_s1),
    .B(rx),
    .Y(_10_));
 sky130_fd_sc_hd__buf_2 output2 (.A(_10_),
    .X(tx_on));
 sky130_fd_sc_hd__conb_1 tie (.LO(tie_lo));
 sky130_fd_sc_hd__nor2_1 _13_ (.A(rx),
    .B(tie_lo),
    .Y(spare));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_3 DECAP_2 ();
endmodule
