// a routed netlist in the form the flow writes, for tests/test_gate_netlist.py
module toggle (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output [1:0] q;

 wire _0_;
 wire \count[0] ;

 sky130_fd_sc_hd__dfrtp_1 _1_ (.CLK(clk),
    .D(_0_),
    .RESET_B(rst_n),
    .Q(\count[0] ));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\count[0] ),
    .Y(_0_));
 sky130_fd_sc_hd__inv_1 output1 (.A(_0_),
    .Y(q[1]));
 sky130_fd_sc_hd__inv_1 output2 (.A(\count[0] ),
    .Y(q[0]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
