// Sequencer netlist in the shape of OpenROAD's write_verilog, with tap, fill and decap cells
module wake_seq (clk,
    pch_hold,
    ready,
    rst_n);
 input clk;
 output pch_hold;
 output ready;
 input rst_n;

 wire net2;
 wire net3;
 wire net1;
 wire net;

 sky130_fd_sc_hd__inv_1 _1_ (.A(net3),
    .Y(net2));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input2 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output3 (.A(net2),
    .X(pch_hold));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output4 (.A(net3),
    .X(ready));
 sky130_fd_sc_hd__dfrtp_1 \ready$_DFF_PN0_  (.D(net),
    .Q(net3),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 \ready$_DFF_PN0__1  (.HI(net));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_1_2 ();
 sky130_fd_sc_hd__fill_8 FILLER_0_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_1_9 ();
 sky130_fd_sc_hd__decap_3 FILLER_2_4 ();
endmodule
