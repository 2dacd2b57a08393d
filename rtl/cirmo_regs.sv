// ----------------------------------------------------------------------------
// cirmo_regs.sv : APB register block on pclk
// ----------------------------------------------------------------------------
module cirmo_regs (
    input  logic        pclk,
    input  logic        rst_n,
    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    output logic [7:0]  prdata,

    input  logic        status_arrive,
    input  logic [31:0] status_held,
    input  logic        ref_lost,

    output logic        auto_relock,
    output logic        manual,
    output logic [1:0]  gear,
    output logic [4:0]  band,
    output logic [4:0]  trim,
    output logic        restart_toggle
);

    localparam logic [3:0] A_CTRL    = 4'h0;
    localparam logic [3:0] A_BAND    = 4'h1;
    localparam logic [3:0] A_TRIM    = 4'h2;
    localparam logic [3:0] A_STATUS  = 4'h3;
    localparam logic [3:0] A_CODE    = 4'h4;
    localparam logic [3:0] A_TRIMMED = 4'h5;
    localparam logic [3:0] A_MONITOR = 4'h6;
    localparam logic [3:0] A_LOSSES  = 4'h7;
    localparam logic [4:0] MIDDLE    = 5'd16;

    logic        auto_relock_q;
    logic        manual_q;
    logic [1:0]  gear_q;
    logic [4:0]  band_q;
    logic [4:0]  trim_q;
    logic        restart_q;
    logic [31:0] status_q;
    logic [7:0]  prdata_q;
    logic [7:0]  read_value;
    logic        write;
    logic        setup_read;
    logic [1:0]  unused_pwdata;

    // status fields as sent by the reference domain
    logic [7:0]  losses;
    logic [7:0]  monitor;
    logic [4:0]  trimmed;
    logic [4:0]  code;
    logic [3:0]  state;
    logic        search_fail;
    logic        locked;

    assign {losses, monitor, trimmed, code, state, search_fail, locked} = status_q;

    assign write         = psel && penable && pwrite;
    assign setup_read    = psel && !penable && !pwrite;
    assign unused_pwdata = pwdata[7:6];

    always_comb begin
        case (paddr)
            A_CTRL:    read_value = {2'b00, gear_q, 2'b00, manual_q, auto_relock_q};
            A_BAND:    read_value = {3'd0, band_q};
            A_TRIM:    read_value = {3'd0, trim_q};
            A_STATUS:  read_value = {state, 1'b0, search_fail, ref_lost, locked};
            A_CODE:    read_value = {3'd0, code};
            A_TRIMMED: read_value = {3'd0, trimmed};
            A_MONITOR: read_value = monitor;
            A_LOSSES:  read_value = losses;
            default:   read_value = 8'd0;
        endcase
    end

    // prdata is loaded in the setup phase, so it is a flop output through the
    // access phase and reads 0 at every other time.
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            auto_relock_q <= 1'b1;
            manual_q      <= 1'b0;
            gear_q        <= 2'd0;
            band_q        <= MIDDLE;
            trim_q        <= MIDDLE;
            restart_q     <= 1'b0;
            status_q      <= {8'd0, 8'd0, MIDDLE, MIDDLE, 4'd0, 1'b0, 1'b0};
            prdata_q      <= 8'd0;
        end else begin
            prdata_q <= setup_read ? read_value : 8'd0;
            if (status_arrive) begin
                status_q <= status_held;
            end
            if (write) begin
                case (paddr)
                    A_CTRL: begin
                        auto_relock_q <= pwdata[0];
                        manual_q      <= pwdata[1];
                        gear_q        <= pwdata[5:4];
                        if (pwdata[2]) begin
                            restart_q <= !restart_q;
                        end
                    end
                    A_BAND:  band_q <= pwdata[4:0];
                    A_TRIM:  trim_q <= pwdata[4:0];
                    default: begin
                    end
                endcase
            end
        end
    end

    assign prdata         = prdata_q;
    assign auto_relock    = auto_relock_q;
    assign manual         = manual_q;
    assign gear           = gear_q;
    assign band           = band_q;
    assign trim           = trim_q;
    assign restart_toggle = restart_q;

endmodule
