// ----------------------------------------------------------------------------
// reset_tb.sv : unknown outputs of cirmo_ctrl around reset edges
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

    localparam int  OUTPUTS = 31;
    localparam real REF_HALF  = 2.0;
    localparam real PRE_HALF  = 1.0;
    localparam real PCLK_HALF = 5.0;
    localparam real DECISION  = 0.06;

    // coarse, trim, ring_en, inj_en, align, cp_en, boost, fup, fdn, vf_preset,
    // cal_en, prdata, pready, locked, ref_lost, search_fail
    localparam logic [OUTPUTS-1:0] RESET_VALUES =
        {5'd16, 5'd16, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1,
         1'b0, 8'd0, 1'b1, 1'b0, 1'b0, 1'b0};

    logic       ref_clk = 1'b0;
    logic       pre_clk = 1'b0;
    logic       pclk    = 1'b0;
    logic       preset_n;
    logic       early   = 1'b0;
    logic       miss    = 1'b0;
    logic [3:0] paddr   = 4'd0;
    logic [7:0] pwdata  = 8'd0;
    logic       psel    = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite  = 1'b0;

    logic [4:0] coarse;
    logic [4:0] trim;
    logic       ring_en, inj_en, align, cp_en, boost, fup, fdn, vf_preset, cal_en;
    logic [7:0] prdata;
    logic       pready, locked, ref_lost, search_fail;

    cirmo_ctrl dut (.*);

    wire [OUTPUTS-1:0] outputs = {coarse, trim, ring_en, inj_en, align, cp_en, boost, fup,
                                  fdn, vf_preset, cal_en, prdata, pready, locked, ref_lost,
                                  search_fail};

    // ------------------------------------------------------------------------
    // Clocks, each with its own enable
    // ------------------------------------------------------------------------
    bit ref_on  = 1'b0;
    bit pre_on  = 1'b0;
    bit pclk_on = 1'b0;

    always #(REF_HALF)  if (ref_on)  ref_clk = !ref_clk;
    always #(PRE_HALF)  if (pre_on)  pre_clk = !pre_clk;
    always #(PCLK_HALF) if (pclk_on) pclk    = !pclk;

    // lock-like decisions: alternating, no miss, changed after the rising edge
    // as the detector changes them
    always @(posedge ref_clk) #(DECISION) early = !early;

    // ------------------------------------------------------------------------
    // Unknown bits from the first reset assertion on
    // ------------------------------------------------------------------------
    bit                 checking = 1'b0;
    logic [OUTPUTS-1:0] unknown  = '0;
    int                 checks   = 0;
    int                 differ   = 0;
    int                 resets   = 0;

    task automatic sample();
        checks++;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
        end
    endtask

    always @(outputs) if (checking) sample();
    always @(posedge ref_clk or negedge ref_clk) if (checking) sample();
    always @(posedge pre_clk or negedge pre_clk) if (checking) sample();
    always @(posedge pclk or negedge pclk) if (checking) sample();

    // Every assertion is checked 1 ps later, against the reset values too.
    always @(negedge preset_n) begin
        resets++;
        #0.001;
        checking = 1'b1;
        sample();
        if (outputs !== RESET_VALUES) begin
            differ++;
            $display("note reset values %b, expected %b", outputs, RESET_VALUES);
        end
    end

    always @(posedge preset_n) #0.001 if (checking) sample();

    // ------------------------------------------------------------------------
    // Bus
    // ------------------------------------------------------------------------
    task automatic write_reg(input logic [3:0] address, input logic [7:0] value);
        @(posedge pclk);
        paddr <= address; pwdata <= value; pwrite <= 1'b1; psel <= 1'b1; penable <= 1'b0;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address);
        @(posedge pclk);
        paddr <= address; pwrite <= 1'b0; psel <= 1'b1; penable <= 1'b0;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel <= 1'b0; penable <= 1'b0;
    endtask

    task automatic wait_lock(input int limit);
        int waited;
        waited = 0;
        while (locked !== 1'b1 && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
        if (locked !== 1'b1) $display("note no lock within %0d reference cycles", limit);
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------
    // preset_n is unknown at power-up and asserted at 1 ns; the flops are
    // unknown until then.
    string scenario;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "";
        preset_n = 1'bx;

            if (scenario == "all_running") begin
                ref_on = 1; pre_on = 1; pclk_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                #2000;
            end else if (scenario == "ref_first") begin
                ref_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                #30 pre_on = 1;
                #50 pclk_on = 1;
                #2000;
            end else if (scenario == "pre_first") begin
                pre_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                #30 pclk_on = 1;
                #50 ref_on = 1;
                #2000;
            end else if (scenario == "pclk_first") begin
                pclk_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                #30 ref_on = 1;
                #50 pre_on = 1;
                #2000;
            end else if (scenario == "ref_absent_in_reset") begin
                pre_on = 1; pclk_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                #50 ref_on = 1;
                #2000;
            end else if (scenario == "pre_absent_in_reset") begin
                ref_on = 1; pclk_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                #50 pre_on = 1;
                #2000;
            end else if (scenario == "pclk_absent_in_reset") begin
                ref_on = 1; pre_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                #50 pclk_on = 1;
                #2000;
            end else if (scenario == "ref_absent") begin
                pre_on = 1; pclk_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                read_reg(4'h3);
                read_reg(4'h4);
                #2000;
            end else if (scenario == "short_pulse") begin
                ref_on = 1; pre_on = 1; pclk_on = 1;
                #1.3 preset_n = 1'b0;
                #0.3 preset_n = 1'b1;
                #2000;
            end else if (scenario == "mid_run") begin
                ref_on = 1; pre_on = 1; pclk_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                write_reg(4'h1, 8'd7);
                wait_lock(1500);
                repeat (100) @(posedge ref_clk);
                #0.7 preset_n = 1'b0;
                #20 preset_n = 1'b1;
                wait_lock(1500);
                repeat (70) @(posedge ref_clk);
                #1.1 preset_n = 1'b0;
                #0.2 preset_n = 1'b1;
                #500;
                fork
                    read_reg(4'h6);
                    #15.5 preset_n = 1'b0;
                join
                #10 preset_n = 1'b1;
                #500;
            end else if (scenario == "mid_run_ref_stopped") begin
                ref_on = 1; pre_on = 1; pclk_on = 1;
                #1 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                wait_lock(1500);
                repeat (50) @(posedge ref_clk);
                ref_on = 0;
                #100 preset_n = 1'b0;
                #40 preset_n = 1'b1;
                #300 ref_on = 1;
                #1000;
            end else begin
                $display("unknown scenario '%s'", scenario);
                $finish;
            end

        $display("scenario %s resets %0d checks %0d differ %0d unknown %b",
                 scenario, resets, checks, differ, unknown);
        $display("done");
        $finish;
    end

endmodule
