// Sequencer netlist in the shape of OpenROAD's write_verilog, with tap, fill and decap cells
module wake_seq (clk,
    pch_hold,
    ready,
    rst_n);
 input clk;
 output pch_hold;
 output ready;
 input rst_n;

 wire net1;
 wire net3;
 wire net2;

 sky130_fd_sc_hd__conb_1 _4__1 (.LO(pch_hold));
 sky130_fd_sc_hd__buf_1 input3 (.A(rst_n),
    .X(net2));
 sky130_fd_sc_hd__buf_1 output4 (.A(net3),
    .X(ready));
 sky130_fd_sc_hd__dfrtn_1 \ready$_DFF_NN0_  (.D(net1),
    .Q(net3),
    .RESET_B(net2),
    .CLK_N(clk));
 sky130_fd_sc_hd__conb_1 \ready$_DFF_NN0__2  (.HI(net1));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_1_2 ();
 sky130_fd_sc_hd__fill_8 FILLER_0_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_1_9 ();
 sky130_fd_sc_hd__decap_3 FILLER_2_4 ();
endmodule
