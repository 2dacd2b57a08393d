// ----------------------------------------------------------------------------
// cirmo_counter.sv : pre_clk edges between reference-domain marks
// ----------------------------------------------------------------------------
module cirmo_counter (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       mark,
    output logic       counted,
    output logic [9:0] count,

    input  logic       pre_clk,
    input  logic       pre_rst_n
);

    localparam logic [9:0] MOST = 10'd1023;

    logic       window_q;
    logic       window_seen;
    logic       window_last_q;
    logic [9:0] edges_q;
    logic [9:0] edges_next;
    logic       boundary;
    logic       arrive;
    logic [10:0] held;

    // reference side
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_q <= 1'b0;
        end else if (mark) begin
            window_q <= !window_q;
        end
    end

    // prescaled side
    // Every mark sends the edges counted since the mark before, tagged with the
    // window level so that only the latest count is taken. A count that finds
    // the handshake busy is dropped, which can only be the one of a start mark,
    // since an end mark comes 16 or 64 cycles after its start.
    cirmo_sync window_sync (.clk(pre_clk), .rst_n(pre_rst_n), .d(window_q), .q(window_seen));

    assign boundary   = window_seen != window_last_q;
    assign edges_next = edges_q == MOST ? MOST : edges_q + 10'd1;

    always_ff @(posedge pre_clk or negedge pre_rst_n) begin
        if (!pre_rst_n) begin
            window_last_q <= 1'b0;
            edges_q       <= '0;
        end else begin
            window_last_q <= window_seen;
            edges_q       <= boundary ? 10'd0 : edges_next;
        end
    end

    // count back to the reference, tagged with the window level
    cirmo_handshake #(.WIDTH(11)) result (
        .src_clk(pre_clk), .src_rst_n(pre_rst_n), .send(boundary),
        .data({window_seen, edges_next}),
        .dst_clk(ref_clk), .dst_rst_n(ref_rst_n), .arrive(arrive), .held(held));

    assign counted = arrive && held[10] == window_q;
    assign count   = held[9:0];

endmodule
