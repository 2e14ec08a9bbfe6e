module anktune_ctrl (ref_clk,
    rst_n,
    bb_late,
    fine);
 input ref_clk;
 input rst_n;
 input bb_late;
 output [1:0] fine;

 wire _000_;
 wire _001_;
 wire \u_sd.acc[0] ;
 wire \u_sd.acc[1] ;
 wire clknet_0_ref_clk;

 DFFASRHQNx1_ASAP7_75t_R \u_sd.acc[0]$_DFF_NN0_  (.CLK(_000_),
    .D(bb_late),
    .QN(\u_sd.acc[0] ),
    .RESETN(rst_n),
    .SETN(_001_));
 DFFASRHQNx1_ASAP7_75t_R \u_sd.acc[1]$_DFF_NN0_  (.CLK(_000_),
    .D(\u_sd.acc[0] ),
    .QN(\u_sd.acc[1] ),
    .RESETN(rst_n),
    .SETN(_001_));
 DFFASRHQNx1_ASAP7_75t_R _102_ (.CLK(_000_),
    .D(\u_sd.acc[1] ),
    .QN(fine[0]),
    .RESETN(rst_n),
    .SETN(_001_));
 DFFLQNx1_ASAP7_75t_R _103_ (.CLK(clknet_0_ref_clk),
    .D(fine[0]),
    .QN());
 DHLx1_ASAP7_75t_R _104_ (.CLK(clknet_0_ref_clk),
    .D(bb_late),
    .Q());
 BUFx4_ASAP7_75t_R clkbuf_0_ref_clk
    .Y(clknet_0_ref_clk));
 TIEHIx1_ASAP7_75t_R _105_ (.H(_001_));
 NAND2xp5_ASAP7_75t_R _106_ (.A(fine[0]),
    .B(fine[1]),
    .Y());
 assign fine[1] = \u_sd.acc[1] ;
endmodule
