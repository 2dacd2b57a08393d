// ----------------------------------------------------------------------------
// cirmo_handshake.sv : toggle request and acknowledge with held data
// ----------------------------------------------------------------------------
module cirmo_handshake #(
    parameter int WIDTH = 8
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             send,
    input  logic [WIDTH-1:0] data,

    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic             arrive,
    output logic [WIDTH-1:0] held
);

    logic [WIDTH-1:0] held_q;
    logic             request_q;
    logic             acknowledge_q;
    logic             request_seen;
    logic             acknowledge_seen;
    logic             idle;

    // source side
    cirmo_sync ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(acknowledge_q),
                         .q(acknowledge_seen));

    assign idle = request_q == acknowledge_seen;

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            held_q    <= '0;
            request_q <= 1'b0;
        end else if (send && idle) begin
            held_q    <= data;
            request_q <= !request_q;
        end
    end

    // destination side
    // held is read in the destination domain only while arrive is high, when
    // it has been still for at least two destination cycles.
    cirmo_sync req_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(request_q), .q(request_seen));

    assign arrive = request_seen != acknowledge_q;
    assign held   = held_q;

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            acknowledge_q <= 1'b0;
        end else begin
            acknowledge_q <= request_seen;
        end
    end

endmodule
