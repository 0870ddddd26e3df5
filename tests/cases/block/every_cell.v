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
 wire synced;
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
    .RESET_B(rst_n));
 entrysync_sync2r_x1 cross (.CLK(\clknet_0_clk ),
    .D(d),
    .Q(synced),
    .RESET_B(rst_n));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(\clknet_0_clk ));
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(d),
    .Q(),
    .CLK(\clknet_0_clk ));
 sg13g2_fill_2 FILLER_0_0_0 ();
endmodule
