// Registers, a latch, an enable register and a gated bank

module gated_bank (
    input  wire       clk,
    input  wire       load,
    input  wire [3:0] d,
    output reg  [3:0] q
);

    always @(posedge clk)
        if (load)
            q <= d;

endmodule

module regs (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       d,
    input  wire       latch_enable,
    input  wire       latch_d,
    input  wire       hold_n,
    input  wire       enable_d,
    input  wire       load,
    input  wire [3:0] bank_d,
    output reg        q,
    output reg        latch_q,
    output reg        enable_q,
    output wire [3:0] bank_q
);

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= 1'b0;
        else
            q <= d;

    always @*
        if (latch_enable)
            latch_q = latch_d;

    always @(posedge clk)
        if (hold_n)
            enable_q <= enable_d;

    gated_bank bank (.clk(clk), .load(load), .d(bank_d), .q(bank_q));

endmodule
