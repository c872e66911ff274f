// gravel_block: a pseudo-random accumulator with a threshold alarm.
//
// A 16-bit XNOR LFSR (x^16 + x^15 + x^13 + x^4 + 1) draws a sample each
// enabled cycle, and a 16-bit accumulator adds it up. The top byte of the
// sum leaves as level, wrap flags a carry out of the sum, and alarm rises
// when the level reaches the threshold thr while enabled, or after a wrap.
//
// Every flip-flop has the asynchronous active-low reset, because the library's
// only flip-flop is DFFR_X1 (design review F9). The XNOR form keeps the
// all-zero reset state inside the LFSR's sequence. The cells that synthesis
// is not sure to use are instantiated by name (design review R8), and each
// one's output reaches a port.
module gravel_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire [7:0] thr,
    output wire [7:0] level,
    output wire       wrap,
    output wire       alarm
);
    reg [15:0] lfsr;
    wire feedback = ~(lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            lfsr <= 16'h0000;
        else if (en)
            lfsr <= {lfsr[14:0], feedback};

    reg  [15:0] acc;
    wire [16:0] sum = {1'b0, acc} + {1'b0, lfsr};

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            acc <= 16'h0000;
        else if (en)
            acc <= sum[15:0];

    assign level = acc[15:8];

    // wrap holds a carry out of an enabled addition until the next one
    wire carry_n;
    NAND2_X1 u_carry (.A(sum[16]), .B(en), .Y(carry_n));

    reg wrap_q;
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            wrap_q <= 1'b0;
        else if (en)
            wrap_q <= ~carry_n;

    assign wrap = wrap_q;

    // alarm = (level >= thr) & en | wrap, in one AOI21_X1 and one INV_X1
    wire reached = (acc[15:8] >= thr);
    wire alarm_n;
    wire alarm_d;
    AOI21_X1 u_alarm (.A1(reached), .A2(en), .B1(wrap_q), .Y(alarm_n));
    INV_X1 u_alarm_inv (.A(alarm_n), .Y(alarm_d));

    reg alarm_q;
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            alarm_q <= 1'b0;
        else
            alarm_q <= alarm_d;

    assign alarm = alarm_q;
endmodule
