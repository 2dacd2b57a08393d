// ----------------------------------------------------------------------------
// cirmo_watchdog.sv : lost reference flag on the prescaled clock
// ----------------------------------------------------------------------------
module cirmo_watchdog (
    input  logic ref_clk,
    input  logic ref_rst_n,

    input  logic pre_clk,
    input  logic pre_rst_n,
    output logic ref_lost
);

    localparam int         PERIODS    = 8;
    localparam logic [5:0] START      = 6'd2;
    localparam logic [5:0] MOST       = 6'd63;
    localparam logic [3:0] GOOD_EDGES = 4'd8;

    logic             toggle_q;
    logic             toggle_seen;
    logic             toggle_last_q;
    logic [5:0]       count_q;
    logic [5:0]       history_q [PERIODS];
    logic [3:0]       good_q;
    logic             flag_q;

    logic             edge_marked;
    logic [5:0]       count_next;
    logic [8:0]       history_sum;
    logic [11:0]      five_sum;
    logic [11:0]      limit;
    logic             over;

    // reference edges
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            toggle_q <= 1'b0;
        end else begin
            toggle_q <= !toggle_q;
        end
    end

    cirmo_sync toggle_sync (.clk(pre_clk), .rst_n(pre_rst_n), .d(toggle_q), .q(toggle_seen));

    // limit from the last 8 periods
    always_comb begin
        history_sum = '0;
        for (int index = 0; index < PERIODS; index++) begin
            history_sum = history_sum + {3'd0, history_q[index]};
        end
    end

    assign edge_marked = toggle_seen != toggle_last_q;
    assign count_next  = count_q == MOST ? MOST : count_q + 6'd1;
    assign five_sum    = {history_sum, 2'b00} + {3'd0, history_sum};
    assign limit       = five_sum >> 3;
    assign over        = {6'd0, count_next} > limit;

    always_ff @(posedge pre_clk or negedge pre_rst_n) begin
        if (!pre_rst_n) begin
            toggle_last_q <= 1'b0;
            count_q       <= '0;
            for (int index = 0; index < PERIODS; index++) begin
                history_q[index] <= START;
            end
            good_q        <= '0;
            flag_q        <= 1'b0;
        end else begin
            toggle_last_q <= toggle_seen;
            if (edge_marked) begin
                count_q <= '0;
                for (int index = 0; index < PERIODS - 1; index++) begin
                    history_q[index] <= history_q[index + 1];
                end
                history_q[PERIODS - 1] <= count_next;
                if (!flag_q || over) begin
                    good_q <= '0;
                end else if (good_q == GOOD_EDGES - 4'd1) begin
                    good_q <= '0;
                    flag_q <= 1'b0;
                end else begin
                    good_q <= good_q + 4'd1;
                end
            end else begin
                count_q <= count_next;
                if (over) begin
                    flag_q <= 1'b1;
                    good_q <= '0;
                end
            end
        end
    end

    assign ref_lost = flag_q;

endmodule
