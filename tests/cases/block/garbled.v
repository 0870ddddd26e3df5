module toy (clk, d, q, rst);
 input clk;
 entrysync_tap TAP_TAPCELL_ROW_0_0 ();
 entrysync_inv_x1 reset_inv (.A(rst), .Y(rst_n)
 always @(posedge clk) q <= d;
endmodule
