module trsw_seq (clk,
    rst_n,
    att,
    att_on,
    pa_en,
    rx,
    rx_on,
    sh_on,
    sleep,
    tx,
    tx_on);
 input clk;
 input rst_n;
 input att;
 output att_on;
 output pa_en;
 input rx;
 output rx_on;
 output sh_on;
 input sleep;
 input tx;
 output tx_on;

 wire low;
 wire tx_path_q;

 // tx_path_q has no reset and reloads its own output, so it holds x for good
 sky130_fd_sc_hd__conb_1 tie (.LO(low));
 sky130_fd_sc_hd__dfxtp_1 \tx_path_q$_DFF_P_  (.D(tx_path_q),
    .Q(tx_path_q),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \rx_on$_DFF_PN0_  (.D(low),
    .Q(rx_on),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \att_on$_DFF_PN0_  (.D(low),
    .Q(att_on),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \sh_on$_DFF_PN0_  (.D(low),
    .Q(sh_on),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \pa_en$_DFF_PN0_  (.D(low),
    .Q(pa_en),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__buf_1 output1 (.A(tx_path_q),
    .X(tx_on));
endmodule
