// ----------------------------------------------------------------------------
// fine_step_tb.sv : burst lengths of the sequencer's fine step
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fine_step_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       mark;
    logic       counted = 1'b0;
    logic [9:0] count   = 10'd0;
    logic       run, hold_acq, hold_track, trim_clear, trim_start, trim_load;
    logic [4:0] coarse;
    logic       vf_preset, align, inj_en, cp_en, fup, fdn, search_fail;
    logic [3:0] state;
    logic [7:0] monitor, losses;

    always #2 clk = !clk;

    cirmo_sequencer dut (
        .clk(clk), .rst_n(rst_n), .auto_relock(1'b1), .manual(1'b0), .gear(2'd0),
        .band(5'd0), .restart(1'b0), .ref_lost(1'b0), .mark(mark), .counted(counted),
        .count(count), .run(run), .hold_acq(hold_acq), .hold_track(hold_track),
        .locked(1'b0), .lost(1'b0), .trim_clear(trim_clear), .trim_start(trim_start),
        .trim_load(trim_load), .coarse(coarse), .vf_preset(vf_preset), .align(align),
        .inj_en(inj_en), .cp_en(cp_en), .fup(fup), .fdn(fdn), .search_fail(search_fail),
        .state(state), .monitor(monitor), .losses(losses));

    // ------------------------------------------------------------------------
    // Counts, 3 cycles after each mark
    // ------------------------------------------------------------------------
    // Every search and compare count reads 127, so the fine step starts 1 low
    // and bursts 24 up. The next count of 143 moved 16 for 24 pulses, so
    // per_count is 2/3 and error -15 asks for -22.5 pulses, which rounds to -22.
    // Then 128 ends the step.
    int fine_counts [2] = '{143, 128};
    int taken = 0;

    task automatic answer();
        int value;
        value = 127;
        fork
            begin
                repeat (3) @(posedge clk);
                if (state == 4'd3 && dut.phase_q == 3'd2) begin
                    value = fine_counts[taken];
                    taken++;
                end
                #0.5 count = value[9:0];
                counted = 1'b1;
                @(posedge clk);
                #0.5 counted = 1'b0;
            end
        join_none
    endtask

    always @(posedge clk) if (mark) answer();

    // ------------------------------------------------------------------------
    // Bursts
    // ------------------------------------------------------------------------
    int bursts   = 0;
    int length   = 0;
    int failures = 0;
    int wanted_length [2] = '{24, 22};
    bit wanted_up     [2] = '{1'b1, 1'b0};
    bit pulsing = 1'b0;
    bit up;

    always @(posedge clk) begin
        if (fup || fdn) begin
            length++;
            up = fup;
        end else if (pulsing) begin
            if (bursts < 2 && length == wanted_length[bursts] && up == wanted_up[bursts]) begin
                $display("ok   burst %0d: %0d pulses, up %0d", bursts, length, up);
            end else begin
                $display("FAIL burst %0d: %0d pulses, up %0d", bursts, length, up);
                failures++;
            end
            bursts++;
            length = 0;
        end
        pulsing = fup || fdn;
    end

    // pump enabled for the bursts alone
    always @(negedge clk) begin
        if (rst_n && cp_en != (fup || fdn)) begin
            $display("FAIL cp_en %0d with fup %0d and fdn %0d", cp_en, fup, fdn);
            failures++;
        end
    end

    initial begin
        rst_n = 1'b0;
        #5 rst_n = 1'b1;
        fork
            wait (state == 4'd4);
            #20000;
        join_any
        if (state != 4'd4 || bursts != 2) begin
            $display("FAIL state %0d after %0d bursts", state, bursts);
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
