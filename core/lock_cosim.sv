// ----------------------------------------------------------------------------
// lock_cosim.sv : lock detector top for the ngspice loop deck
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module lock_cosim #(
    parameter int TRACKING_REFS = 16,
    parameter int FINISH_DELAY  = 240
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic align,
    input  logic early,
    input  logic miss,
    output logic boost,
    output logic cp_en,
    output logic locked,
    output logic lost,
    output logic finish
);

    logic       run;
    logic       loss;
    logic       early_held;
    logic       miss_held;
    logic       released_q;
    logic       lost_q;
    logic [7:0] tracked_q;

    // sequence stand-in
    // The deck has no sequencer, so run is set from the first align release
    // after reset, which keeps the pump off while the supply ramps with align
    // still low. A loss keeps the pump off until align is raised again, as the
    // LOST state does.
    always_ff @(negedge align or negedge rst_n) begin
        if (!rst_n) released_q <= 1'b0;
        else        released_q <= 1'b1;
    end

    assign run   = released_q && !align;
    assign cp_en = run && !lost_q;
    assign lost  = lost_q;

    cirmo_capture capture (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .early      (early),
        .miss       (miss),
        .early_held (early_held),
        .miss_held  (miss_held)
    );

    cirmo_lock detector (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .run        (run),
        .early      (early_held),
        .miss       (miss_held),
        .hold_acq   (1'b0),
        .hold_track (1'b0),
        .boost      (boost),
        .locked     (locked),
        .lost       (loss)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lost_q    <= 1'b0;
            tracked_q <= '0;
        end else if (!run) begin
            lost_q    <= 1'b0;
            tracked_q <= '0;
        end else begin
            if (loss) lost_q <= 1'b1;
            if (!boost && tracked_q != TRACKING_REFS[7:0]) tracked_q <= tracked_q + 8'd1;
        end
    end

    // end of the run
    // finish rises FINISH_DELAY after the falling edge of the last tracking
    // cycle's closing edge, once its miss flag can be read, or after a loss.
    // It only stops the transient and reaches no block of the core.
    always @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            finish <= 1'b0;
        else if (run && (tracked_q == TRACKING_REFS[7:0] || lost_q))
            finish <= #(FINISH_DELAY) 1'b1;
    end

endmodule
