// ----------------------------------------------------------------------------
// cirmo_capture.sv : early and miss taken on the falling reference edge
// ----------------------------------------------------------------------------
module cirmo_capture (
    input  logic clk,
    input  logic rst_n,
    input  logic early,
    input  logic miss,
    output logic early_held,
    output logic miss_held
);

    logic early_q;
    logic miss_q;

    // The detector settles 30 to 90 ps after the rising edge and the window
    // closes about as soon, so both are steady at the falling edge. A miss of
    // a window far from the reference can still change near it; this flop and
    // the rising-edge flops behind it then resolve it over half a period.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_q <= 1'b0;
            miss_q  <= 1'b0;
        end else begin
            early_q <= early;
            miss_q  <= miss;
        end
    end

    assign early_held = early_q;
    assign miss_held  = miss_q;

endmodule
