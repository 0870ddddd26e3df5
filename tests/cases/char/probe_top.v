module top (clk, d, rb, q);
  input clk, d, rb;
  output q;
  entrysync_dffr_x1 u (.D(d), .CLK(clk), .RESET_B(rb), .Q(q));
endmodule
