// ----------------------------------------------------------------------------
// cirmo_sync.sv : two-flop synchroniser, one pair per bit
// ----------------------------------------------------------------------------
module cirmo_sync #(
    parameter int               WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta_sync_q;
    logic [WIDTH-1:0] out_sync_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta_sync_q <= RESET;
            out_sync_q  <= RESET;
        end else begin
            meta_sync_q <= d;
            out_sync_q  <= meta_sync_q;
        end
    end

    assign q = out_sync_q;

endmodule
