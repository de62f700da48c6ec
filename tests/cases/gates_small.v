// Small routed netlist for the SPICE writer's tests
module kaycol_collogic (cal,
    cclk,
    clk,
    cmp,
    done,
    q,
    rst_n,
    run,
    start,
    up,
    bin,
    data,
    seg);
 output cal;
 input cclk;
 input clk;
 input cmp;
 output done;
 input q;
 input rst_n;
 input run;
 input start;
 input up;
 output [2:0] bin;
 output [10:0] data;
 output [7:1] seg;

 wire \trimlogic.sar.state[0] ;
 wire net1;
 wire _5_;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_2 ();
 sky130_fd_sc_hd__dfrtn_1 \trimlogic.sar.state[0]$_DFF_NN0_  (.D(q),
    .Q(\trimlogic.sar.state[0] ),
    .RESET_B(rst_n),
    .CLK_N(clk));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\trimlogic.sar.state[0] ),
    .Y(net1));
 sky130_fd_sc_hd__buf_2 _2_ (.A(net1),
    .X(cal));
 sky130_fd_sc_hd__nor2_1 _3_ (.A(start),
    .B(\trimlogic.sar.state[0] ),
    .Y(done));
 sky130_fd_sc_hd__conb_1 _4_ (.HI(bin[0]),
    .LO(_5_));
 sky130_fd_sc_hd__buf_2 _6_ (.A(_5_),
    .X(seg[1]));
 sky130_fd_sc_hd__inv_2 clkload0 (.A(clk));
 sky130_fd_sc_hd__dfrtp_1 \count.cmp_meta$_DFF_PN0_  (.D(cmp),
    .Q(data[0]),
    .RESET_B(rst_n),
    .CLK(cclk));
endmodule
