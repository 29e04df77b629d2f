// The shift register with its output through a wire that is never declared, which Yosys maps
// as the design but warns of as implicitly declared.
module shift_register (
    input  wire       clk,
    input  wire [3:0] ena,
    input  wire       din,
    output wire       dout
);
    wire [3:0] gclk;
    reg  [15:0] s;

    ICGx2_ASAP7_75t_R icg0 (.CLK(clk), .ENA(ena[0]), .SE(1'b0), .GCLK(gclk[0]));
    ICGx2_ASAP7_75t_R icg1 (.CLK(clk), .ENA(ena[1]), .SE(1'b0), .GCLK(gclk[1]));
    ICGx2_ASAP7_75t_R icg2 (.CLK(clk), .ENA(ena[2]), .SE(1'b0), .GCLK(gclk[2]));
    ICGx2_ASAP7_75t_R icg3 (.CLK(clk), .ENA(ena[3]), .SE(1'b0), .GCLK(gclk[3]));

    always @(posedge gclk[0]) s[3:0]   <= {~s[2:0], din};
    always @(posedge gclk[1]) s[7:4]   <= ~s[6:3];
    always @(posedge gclk[2]) s[11:8]  <= ~s[10:7];
    always @(posedge gclk[3]) s[15:12] <= ~s[14:11];

    assign tail = ~s[15];
    assign dout = tail;
endmodule
