// Register with an asynchronous clear and a transparent latch

module regs (
    input  wire clk,
    input  wire reset_n,
    input  wire d,
    input  wire latch_enable,
    input  wire latch_d,
    output reg  q,
    output reg  latch_q
);

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= 1'b0;
        else
            q <= d;

    always @*
        if (latch_enable)
            latch_q = latch_d;

endmodule
