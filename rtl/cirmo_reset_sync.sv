// ----------------------------------------------------------------------------
// cirmo_reset_sync.sv : asynchronous assertion, release through two flops
// ----------------------------------------------------------------------------
module cirmo_reset_sync (
    input  logic clk,
    input  logic rst_n_in,
    output logic rst_n
);

    logic [1:0] release_sync_q;

    always_ff @(posedge clk or negedge rst_n_in) begin
        if (!rst_n_in) begin
            release_sync_q <= 2'b00;
        end else begin
            release_sync_q <= {release_sync_q[0], 1'b1};
        end
    end

    assign rst_n = release_sync_q[1];

endmodule
