module \child$rafter_core.u_c (clk_i, q_o);
  input clk_i;
  wire clk_i;
  output [1:0] q_o;
  wire [1:0] q_o;
  wire _0_;
  wire _1_;
  wire _3_;
  wire \cnt_q[0] ;
  DFFHQNx1_ASAP7_75t_R \cnt_q[0]$_DFF_P_  (
    .CLK(clk_i),
    .D(_0_),
    .QN(_3_)
  );
  INVx1_ASAP7_75t_R _4_ (
    .A(_3_),
    .Y(\cnt_q[0] )
  );
  DFFASRHQNx1_ASAP7_75t_R \cnt_q[1]$_DFF_PN0_  (
    .CLK(clk_i),
    .D(_1_),
    .QN(_0_),
    .RESETN(clk_i),
    .SETN(clk_i)
  );
  DFFASRHQNx1_ASAP7_75t_R \q_o[1]$_DFF_PN0_  (
    .CLK(clk_i),
    .D(_0_),
    .QN(_1_),
    .RESETN(clk_i),
    .SETN(clk_i)
  );
  DFFHQx4_ASAP7_75t_R \dat_q$_DFF_P_  (
    .CLK(clk_i),
    .D(_1_),
    .Q(q_o[0])
  );
  DFFHQx4_ASAP7_75t_R _2_ (
    .CLK(clk_i),
    .D(_1_),
    .Q(q_o[1])
  );
endmodule
module rafter_core(clk_i, en_i, q_o);
  input clk_i;
  wire clk_i;
  input en_i;
  wire en_i;
  output [1:0] q_o;
  wire [1:0] q_o;
  wire clk_g;
  ICGx1_ASAP7_75t_R \u_icg.u_icg  (
    .CLK(clk_i),
    .ENA(en_i),
    .GCLK(clk_g),
    .SE(1'h0)
  );
  \child$rafter_core.u_c  u_c (
    .clk_i(clk_g),
    .q_o(q_o)
  );
endmodule
