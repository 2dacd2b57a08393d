// ----------------------------------------------------------------------------
// fine_controls_tb.sv : pump controls of the sequencer's fine step
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fine_controls_tb;

    localparam int MOST_CYCLES = 5000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       mark;
    logic       counted = 1'b0;
    logic [9:0] count   = 10'd0;
    logic       run, hold_acq, hold_track, locked, lock_lost;
    logic       trim_clear, trim_start, trim_load;
    logic [4:0] coarse, trim;
    logic       vf_preset, align, inj_en, cp_en, boost, fup, fdn, cal_en, search_fail;
    logic [3:0] state;
    logic [7:0] monitor, losses;

    always #2 clk = !clk;

    // ------------------------------------------------------------------------
    // Logic as cirmo_ctrl wires it
    // ------------------------------------------------------------------------
    // cirmo_ctrl's own counter counts the ring and cannot be made to read
    // exact counts, so its sequencer, lock detector and trim search are wired
    // here directly and the counts are answered below.
    cirmo_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .auto_relock(1'b1), .manual(1'b0), .gear(2'd0),
        .band(5'd16), .restart(1'b0), .ref_lost(1'b0), .mark(mark), .counted(counted),
        .count(count), .run(run), .hold_acq(hold_acq), .hold_track(hold_track),
        .locked(locked), .lost(lock_lost), .trim_clear(trim_clear), .trim_start(trim_start),
        .trim_load(trim_load), .coarse(coarse), .vf_preset(vf_preset), .align(align),
        .inj_en(inj_en), .cp_en(cp_en), .fup(fup), .fdn(fdn), .search_fail(search_fail),
        .state(state), .monitor(monitor), .losses(losses));

    cirmo_trim trim_search (
        .clk(clk), .rst_n(rst_n), .clear(trim_clear), .start(trim_start), .load(trim_load),
        .value(5'd16), .early(1'b0), .trim(trim), .cal_en(cal_en));

    cirmo_lock lock (
        .clk(clk), .rst_n(rst_n), .run(run), .early(1'b0), .miss(1'b0),
        .hold_acq(hold_acq), .hold_track(hold_track), .boost(boost), .locked(locked),
        .lost(lock_lost));

    // ------------------------------------------------------------------------
    // Counts, 3 cycles after each mark
    // ------------------------------------------------------------------------
    // Every search and compare count reads 127, so the fine step starts 1 low
    // and bursts 24 up; the fine counts 143 and 128 then ask for 22 down and
    // end the step.
    int fine_counts [2] = '{143, 128};
    int taken = 0;

    task automatic answer();
        int value;
        value = 127;
        fork
            begin
                repeat (3) @(posedge clk);
                if (state == 4'd3 && sequencer.phase_q == 3'd2 && taken < 2) begin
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
    // Log, one line a reference cycle
    // ------------------------------------------------------------------------
    int cycles = 0;
    bit fine_seen = 1'b0;

    always @(posedge clk) begin
        if (rst_n) begin
            #1;
            $display("cycle %0d state %0d cp_en %b boost %b fup %b fdn %b vf_preset %b cal_en %b",
                     cycles, state, cp_en, boost, fup, fdn, vf_preset, cal_en);
            cycles++;
            if (state == 4'd3) begin
                fine_seen = 1'b1;
            end else if (fine_seen) begin
                $display("finished after %0d cycles", cycles);
                $finish;
            end
        end
    end

    initial begin
        rst_n = 1'b0;
        #5 rst_n = 1'b1;
        repeat (MOST_CYCLES) @(posedge clk);
        #2 $display("stopped after %0d cycles, still in state %0d", cycles, state);
        $finish;
    end

endmodule
