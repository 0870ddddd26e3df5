module toy (input clk, input rst, input d, output q);
    wire rst_n, mid, synced;
    // entrysync_inv_x1 commented (.A(x), .Y(y));
    entrysync_inv_x1  reset_inv (.A(rst), .Y(rst_n));
    entrysync_dffr_x1 first  (.D(d), .CLK(clk), .RESET_B(rst_n), .Q(mid));
    entrysync_dffr_x1 second (.D(mid), .CLK(clk), .RESET_B(rst_n), .Q(q));
    entrysync_sync2r_x1 cross (.D(d), .CLK(clk), .RESET_B(rst_n), .Q(synced));
endmodule
