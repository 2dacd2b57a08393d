// ----------------------------------------------------------------------------
// sequence_tb.sv : directed start-up, loss and manual runs of cirmo_ctrl
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequence_tb;

    // ------------------------------------------------------------------------
    // Ring stand-in
    // ------------------------------------------------------------------------
    // fout = offset + 0.07 GHz a code + 2 GHz/V of fine input, the fine input
    // clamped to 0.2 to 0.5 V. Injection holds fout at exactly 16 references
    // once the error is below 1/64; the decisions are then a fixed pseudo-random
    // sequence, and outside that range every edge is a miss.
    localparam real REF_NS      = 4.0;
    localparam real TARGET_GHZ  = 16.0 / REF_NS;
    localparam real FINE_MID    = 0.35;
    localparam real PULSE_V     = 0.0002;
    localparam real TRACK_V     = 0.00002;
    localparam int  TRIM_TURN   = 19;
    localparam real DECISION_NS = 0.06;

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

    real offset_ghz = 3.2;
    real vfine      = FINE_MID;
    bit  ref_on     = 1'b1;
    int  failures   = 0;
    int  cycles     = 0;
    logic [15:0] lfsr = 16'hace1;

    function automatic real fout_ghz();
        return offset_ghz + 0.07 * coarse + 2.0 * (vfine - FINE_MID);
    endfunction

    function automatic bit pulled_in();
        return inj_en && (fout_ghz() / TARGET_GHZ - 1.0) < 1.0 / 64 &&
               (TARGET_GHZ / fout_ghz() - 1.0) < 1.0 / 64;
    endfunction

    always begin
        #(REF_NS / 2);
        if (ref_on) ref_clk = !ref_clk;
    end

    always begin
        #(pulled_in() ? REF_NS / 4 : 4.0 / fout_ghz());
        pre_clk = !pre_clk;
    end

    always #5 pclk = !pclk;

    always @(posedge ref_clk) cycles <= cycles + 1;

    // fine input and detector
    // Both change shortly after the rising edge, as the detector and the
    // window's close do, so the logic's falling-edge flops take them steady.
    always @(posedge ref_clk) begin
        #(DECISION_NS);
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        if (vf_preset) vfine = FINE_MID;
        else if (cp_en && fup) vfine = vfine + PULSE_V;
        else if (cp_en && fdn) vfine = vfine - PULSE_V;
        else if (cp_en) vfine = vfine + (early ? -TRACK_V : TRACK_V);
        if (vfine < 0.2) vfine = 0.2;
        if (vfine > 0.5) vfine = 0.5;
        if (cal_en) begin
            early = trim >= TRIM_TURN;
            miss  = 1'b0;
        end else if (pulled_in()) begin
            early = lfsr[0];
            miss  = 1'b0;
        end else begin
            early = fout_ghz() > TARGET_GHZ;
            miss  = inj_en;
        end
    end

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

    task automatic read_reg(input logic [3:0] address, output logic [7:0] value);
        @(posedge pclk);
        paddr <= address; pwrite <= 1'b0; psel <= 1'b1; penable <= 1'b0;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        value = prdata;
        psel <= 1'b0; penable <= 1'b0;
    endtask

    task automatic expect_value(input string name, input int got, input int wanted);
        if (got !== wanted) begin
            $display("FAIL %s = %0d, expected %0d", name, got, wanted);
            failures++;
        end else begin
            $display("ok   %s = %0d", name, got);
        end
    endtask

    task automatic wait_locked(input int limit, output int taken);
        int start;
        start = cycles;
        while (!locked && cycles - start < limit) @(posedge ref_clk);
        taken = cycles - start;
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------
    logic [7:0] value;
    int         taken;

    initial begin
        preset_n = 1'b0;
        #20 preset_n = 1'b1;

        // cold start
        wait_locked(3000, taken);
        $display("note cold start locked after %0d reference cycles", taken);
        expect_value("locked", locked, 1);
        repeat (200) @(posedge ref_clk);
        read_reg(4'h3, value);
        expect_value("STATUS.state", value[7:4], 6);
        read_reg(4'h4, value);
        expect_value("CODE", value, 12);
        read_reg(4'h5, value);
        expect_value("TRIMMED", value, TRIM_TURN - 1);
        read_reg(4'h6, value);
        expect_value("MONITOR", value, 128);
        expect_value("boost", boost, 0);

        // reference stopped and back
        ref_on = 1'b0;
        #100;
        expect_value("ref_lost", ref_lost, 1);
        expect_value("inj_en", inj_en, 0);
        ref_on = 1'b1;
        wait (!locked);
        wait_locked(3000, taken);
        $display("note relocked after %0d reference cycles", taken);
        expect_value("ref_lost", ref_lost, 0);
        read_reg(4'h7, value);
        expect_value("LOSSES", value, 1);

        // manual band and trim
        write_reg(4'h1, 8'd11);
        write_reg(4'h2, 8'd5);
        write_reg(4'h0, 8'h07);
        repeat (20) @(posedge ref_clk);
        expect_value("coarse", coarse, 11);
        expect_value("trim", trim, 5);
        wait_locked(2000, taken);
        $display("note manual lock after %0d reference cycles", taken);
        expect_value("locked", locked, 1);

        // band that cannot land
        write_reg(4'h0, 8'h05);
        offset_ghz = 1.5;
        repeat (4000) @(posedge ref_clk);
        expect_value("search_fail", search_fail, 1);
        read_reg(4'h3, value);
        expect_value("STATUS.state", value[7:4], 8);
        expect_value("inj_en", inj_en, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
