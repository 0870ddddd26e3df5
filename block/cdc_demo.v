module cdc_demo (
    input  wire       clk_a,
    input  wire       rst_a,
    input  wire       enable_a,
    output wire [3:0] count_a,
    input  wire       clk_b,
    input  wire       rst_b,
    output wire [3:0] pointer_b,
    output wire [3:0] count_b
);

    // reset of domain a
    wire rst_a_n, reset_a_mid, reset_a_n;
    entrysync_inv_x1  reset_a_inv    (.A(rst_a), .Y(rst_a_n));
    entrysync_dffr_x1 reset_a_first  (.D(1'b1), .CLK(clk_a), .RESET_B(rst_a_n), .Q(reset_a_mid));
    entrysync_dffr_x1 reset_a_second (.D(reset_a_mid), .CLK(clk_a), .RESET_B(rst_a_n), .Q(reset_a_n));

    // reset of domain b
    wire rst_b_n, reset_b_mid, reset_b_n;
    entrysync_inv_x1  reset_b_inv    (.A(rst_b), .Y(rst_b_n));
    entrysync_dffr_x1 reset_b_first  (.D(1'b1), .CLK(clk_b), .RESET_B(rst_b_n), .Q(reset_b_mid));
    entrysync_dffr_x1 reset_b_second (.D(reset_b_mid), .CLK(clk_b), .RESET_B(rst_b_n), .Q(reset_b_n));

    // gray counter of domain a
    reg [3:0] binary_a;
    reg [3:0] gray_a;
    always @(posedge clk_a or negedge reset_a_n)
        if (!reset_a_n) begin
            binary_a <= 4'd0;
            gray_a <= 4'd0;
        end else if (enable_a) begin
            binary_a <= binary_a + 4'd1;
            gray_a <= (binary_a + 4'd1) ^ ((binary_a + 4'd1) >> 1);
        end
    assign count_a = binary_a;

    // crossing into domain b
    wire [3:0] gray_b;
    entrysync_sync2r_x1 cross0 (.D(gray_a[0]), .CLK(clk_b), .RESET_B(reset_b_n), .Q(gray_b[0]));
    entrysync_sync2r_x1 cross1 (.D(gray_a[1]), .CLK(clk_b), .RESET_B(reset_b_n), .Q(gray_b[1]));
    entrysync_sync2r_x1 cross2 (.D(gray_a[2]), .CLK(clk_b), .RESET_B(reset_b_n), .Q(gray_b[2]));
    entrysync_sync2r_x1 cross3 (.D(gray_a[3]), .CLK(clk_b), .RESET_B(reset_b_n), .Q(gray_b[3]));

    // pointer and step counter of domain b
    reg [3:0] pointer, count;
    wire [3:0] binary_b = {gray_b[3], gray_b[3] ^ gray_b[2], gray_b[3] ^ gray_b[2] ^ gray_b[1],
                           gray_b[3] ^ gray_b[2] ^ gray_b[1] ^ gray_b[0]};
    always @(posedge clk_b or negedge reset_b_n)
        if (!reset_b_n) begin
            pointer <= 4'd0;
            count <= 4'd0;
        end else begin
            pointer <= binary_b;
            if (binary_b != pointer)
                count <= count + 4'd1;
        end
    assign pointer_b = pointer;
    assign count_b = count;

endmodule
