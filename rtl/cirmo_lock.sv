// ----------------------------------------------------------------------------
// cirmo_lock.sv : lock detector and loss of lock
// ----------------------------------------------------------------------------
module cirmo_lock (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic early,
    input  logic miss,
    input  logic hold_acq,
    input  logic hold_track,
    output logic boost,
    output logic locked,
    output logic lost
);

    // The loop model sees 29 equal decisions in a row less than once in 10^9
    // locked cycles, and 16 about once in 10^5 (datasheet section 4.7).
    localparam logic [5:0] LOCK_REFS     = 6'd32;
    localparam logic [5:0] EARLY_LEAST   = 6'd8;
    localparam logic [5:0] EARLY_MOST    = 6'd24;
    localparam logic [4:0] EQUAL_LIMIT   = 5'd29;
    localparam logic [8:0] ACQUIRE_LAST  = 9'd511;

    logic        started_q;
    logic [31:0] history_q;
    logic [5:0]  early_q;
    logic [5:0]  clean_q;
    logic [8:0]  acquire_q;
    logic [4:0]  equal_q;
    logic        last_q;
    logic        locked_q;
    logic        boost_q;
    logic        lost_q;

    logic [31:0] history_d;
    logic [5:0]  early_d;
    logic [5:0]  clean_d;
    logic [8:0]  acquire_d;
    logic [4:0]  equal_d;
    logic        last_d;
    logic        locked_d;
    logic        lost_d;

    logic [31:0] history_shift;
    logic [5:0]  early_sum;
    logic [5:0]  clean_sum;
    logic [4:0]  equal_sum;
    logic        lock_now;

    // window sums
    assign history_shift = {history_q[30:0], early};
    assign early_sum     = early_q + {5'd0, early} - {5'd0, history_q[31]};
    assign clean_sum     = miss ? 6'd0 : (clean_q == LOCK_REFS ? clean_q : clean_q + 6'd1);
    assign equal_sum     = (equal_q != 5'd0 && early == last_q) ? equal_q + 5'd1 : 5'd1;
    assign lock_now      = clean_sum >= LOCK_REFS && early_sum >= EARLY_LEAST &&
                           early_sum <= EARLY_MOST;

    // next state
    // The first edge with run set samples the decision of the reference edge at
    // which run rose, still without injection, so that sample is dropped.
    always_comb begin
        history_d = history_q;
        early_d   = early_q;
        clean_d   = clean_q;
        acquire_d = acquire_q;
        equal_d   = equal_q;
        last_d    = last_q;
        locked_d  = locked_q;
        lost_d    = 1'b0;

        if (!run || !started_q) begin
            history_d = '0;
            early_d   = '0;
            clean_d   = '0;
            acquire_d = '0;
            equal_d   = '0;
            last_d    = 1'b0;
            locked_d  = 1'b0;
        end else if (!locked_q) begin
            history_d = history_shift;
            early_d   = early_sum;
            clean_d   = clean_sum;
            if (lock_now) begin
                locked_d = 1'b1;
                equal_d  = '0;
            end else if (acquire_q == ACQUIRE_LAST) begin
                lost_d    = 1'b1;
                history_d = '0;
                early_d   = '0;
                clean_d   = '0;
                acquire_d = '0;
            end else begin
                acquire_d = acquire_q + 9'd1;
            end
        end else if (miss || equal_sum == EQUAL_LIMIT) begin
            lost_d    = 1'b1;
            locked_d  = 1'b0;
            history_d = '0;
            early_d   = '0;
            clean_d   = '0;
            acquire_d = '0;
            equal_d   = '0;
            last_d    = 1'b0;
        end else begin
            equal_d = equal_sum;
            last_d  = early;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started_q <= 1'b0;
            history_q <= '0;
            early_q   <= '0;
            clean_q   <= '0;
            acquire_q <= '0;
            equal_q   <= '0;
            last_q    <= 1'b0;
            locked_q  <= 1'b0;
            boost_q   <= 1'b1;
            lost_q    <= 1'b0;
        end else begin
            started_q <= run;
            history_q <= history_d;
            early_q   <= early_d;
            clean_q   <= clean_d;
            acquire_q <= acquire_d;
            equal_q   <= equal_d;
            last_q    <= last_d;
            locked_q  <= locked_d;
            boost_q   <= !hold_track && (hold_acq || !locked_d);
            lost_q    <= lost_d;
        end
    end

    assign boost  = boost_q;
    assign locked = locked_q;
    assign lost   = lost_q;

endmodule
