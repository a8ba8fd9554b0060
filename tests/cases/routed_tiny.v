// hand-written routed netlist for tests/test_v2spice.py, in the form of the flow's
// 6_final.v: ports in another order than netlist_tiny.spice, a bus, a hold buffer,
// a clock load with its output open, a tie cell, a tap and a fill cell
module tiny (y,
    a,
    b);
 output y;
 input a;
 input b;

 wire _0_;
 wire net1;
 wire spare_high;
 wire [1:0] bus;

 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(a),
    .X(net1));
 sky130_fd_sc_hd__nand2_1 _3_ (.A(net1),
    .B(b),
    .Y(_0_));
 sky130_fd_sc_hd__inv_1 _4_ (.A(_0_),
    .Y(bus[1]));
 sky130_fd_sc_hd__clkbuf_1 _5_ (.A(bus[1]),
    .X(y));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(y));
 sky130_fd_sc_hd__conb_1 tie (.HI(spare_high));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
endmodule
