module toy (clk,
    d,
    q,
    rst);
 input clk;
 input d;
 output q;
 input rst;

 wire rst_n;
 wire mid;
 wire \clknet_0_clk ;

 entrysync_tap TAP_TAPCELL_ROW_0_0 ();
 entrysync_inv_x1 reset_inv (.A(rst),
    .Y(rst_n));
 entrysync_dffr_x1 first (.CLK(\clknet_0_clk ),
    .D(d),
    .Q(mid),
    .RESET_B(rst_n));
 entrysync_dffr_x1 second (.CLK(\clknet_0_clk ),
    .D(mid),
    .Q(q),
    .R