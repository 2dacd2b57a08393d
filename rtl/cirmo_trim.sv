// ----------------------------------------------------------------------------
// cirmo_trim.sv : detector trim search on early decisions
// ----------------------------------------------------------------------------
module cirmo_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       start,
    input  logic       load,
    input  logic [4:0] value,
    input  logic       early,
    output logic [4:0] trim,
    output logic       cal_en
);

    localparam logic [4:0] MIDDLE     = 5'd16;
    localparam logic [3:0] STEP_LAST  = 4'd15;
    localparam logic [4:0] EARLY_HALF = 5'd8;

    logic [4:0] trim_q;
    logic [4:0] code_q;
    logic [4:0] bit_q;
    logic [3:0] timer_q;
    logic [4:0] early_q;
    logic       active_q;

    logic [4:0] early_sum;
    logic [4:0] kept;

    // Each trial is held for 16 cycles and the decisions sampled on those 16
    // edges are counted; the first was taken as the trial was applied.
    assign early_sum = early_q + {4'd0, early};
    assign kept      = early_sum < EARLY_HALF ? trim_q : code_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_q   <= MIDDLE;
            code_q   <= '0;
            bit_q    <= MIDDLE;
            timer_q  <= '0;
            early_q  <= '0;
            active_q <= 1'b0;
        end else if (clear) begin
            trim_q   <= MIDDLE;
            code_q   <= '0;
            bit_q    <= MIDDLE;
            timer_q  <= '0;
            early_q  <= '0;
            active_q <= 1'b0;
        end else if (start) begin
            trim_q   <= MIDDLE;
            code_q   <= '0;
            bit_q    <= MIDDLE;
            timer_q  <= '0;
            early_q  <= '0;
            active_q <= 1'b1;
        end else if (load) begin
            trim_q   <= value;
            active_q <= 1'b0;
        end else if (active_q) begin
            if (timer_q == STEP_LAST) begin
                timer_q <= '0;
                early_q <= '0;
                code_q  <= kept;
                bit_q   <= bit_q >> 1;
                if (bit_q[0]) begin
                    trim_q   <= kept;
                    active_q <= 1'b0;
                end else begin
                    trim_q <= kept | (bit_q >> 1);
                end
            end else begin
                timer_q <= timer_q + 4'd1;
                early_q <= early_sum;
            end
        end
    end

    assign trim   = trim_q;
    assign cal_en = active_q;

endmodule
