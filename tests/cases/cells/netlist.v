module seq (in,
    out);
 input [1:0] in;
 output [1:0] out;

 wire \count[0] ;
 wire net1;
 wire hi;

 // a flip-flop with an escaped name and an escaped net
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PP0_  (.CLK(in[0]),
    .D(hi),
    .Q(\count[0] ),
    .RESET_B(in[1]));
 sky130_fd_sc_hd__buf_2 output1 (.A(\count[0] ),
    .X(out[1]));
 sky130_fd_sc_hd__buf_2 output2 (.A(net1),
    .X(out[0]));
 sky130_fd_sc_hd__buf_2 input1 (.A(in[1]),
    .X(net1));
 sky130_fd_sc_hd__conb_1 tie (.HI(hi));
endmodule
