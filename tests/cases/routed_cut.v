module tiny (clk,
    rst_n,
    d,
    q);
 input clk;
 input rst_n;
 input [1:0] d;
 output [1:0] q;

 wire _1_;
 wire \state[0] ;

 sky130_fd_sc_hd__nand2_1 _2_ (.A(d[1]),
    .B(d[0]),
    .Y(_1_));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(_1_),
    .Q(\state[0] ),
    .RESET_B(rst_n));
 sky130_fd_sc_hd__inv_1 _3_ (.A(\state[0] ),
