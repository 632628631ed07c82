module sequencer (clk,
    reset_n,
    ready,
    oc,
    bias);
 input clk;
 input reset_n;
 output ready;
 output [3:0] oc;
 output [3:0] bias;

 wire \phase[0] ;
 wire _001_;

 sg13g2_dfrbpq_1 \phase[0]$_DFF_PN0_  (.RESET_B(reset_n),
    .D(_001_),
    .Q(\phase[0] ),
    .CLK(clk));
 sg13g2_inv_1 _002_ (.Y(_001_),
    .A(\phase[0] ));
 sg13g2_inv_1 _003_ (.Y(ready),
    .A(_001_));
 sg13g2_inv_1 clkload0 (.A(clk));
 assign oc[0] = bias[0];
endmodule
