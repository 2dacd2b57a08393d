// ----------------------------------------------------------------------------
// cirmo_ctrl.sv : CIRMO control logic, top level
// ----------------------------------------------------------------------------
module cirmo_ctrl (
    input  logic       ref_clk,
    input  logic       pre_clk,
    input  logic       early,
    input  logic       miss,
    output logic [4:0] coarse,
    output logic [4:0] trim,
    output logic       ring_en,
    output logic       inj_en,
    output logic       align,
    output logic       cp_en,
    output logic       boost,
    output logic       fup,
    output logic       fdn,
    output logic       vf_preset,
    output logic       cal_en,

    input  logic       pclk,
    input  logic       preset_n,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    output logic       pready,

    output logic       locked,
    output logic       ref_lost,
    output logic       search_fail
);

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    logic ref_rst_n;
    logic pre_rst_n;
    logic pclk_rst_n;

    cirmo_reset_sync ref_reset  (.clk(ref_clk), .rst_n_in(preset_n), .rst_n(ref_rst_n));
    cirmo_reset_sync pre_reset  (.clk(pre_clk), .rst_n_in(preset_n), .rst_n(pre_rst_n));
    cirmo_reset_sync pclk_reset (.clk(pclk),    .rst_n_in(preset_n), .rst_n(pclk_rst_n));

    // ------------------------------------------------------------------------
    // Registers and their crossings
    // ------------------------------------------------------------------------
    logic        reg_auto_relock;
    logic        reg_manual;
    logic [1:0]  reg_gear;
    logic [4:0]  reg_band;
    logic [4:0]  reg_trim;
    logic        reg_restart;
    logic        status_arrive;
    logic [31:0] status_held;
    logic        pclk_ref_lost;

    logic        auto_relock;
    logic        manual;
    logic [1:0]  gear;
    logic [4:0]  band;
    logic [4:0]  trim_value;
    logic        restart_seen;
    logic        restart_last_q;
    logic        restart;
    logic        ref_lost_seen;

    cirmo_regs regs (
        .pclk(pclk), .rst_n(pclk_rst_n), .paddr(paddr), .pwdata(pwdata), .psel(psel),
        .penable(penable), .pwrite(pwrite), .prdata(prdata),
        .status_arrive(status_arrive), .status_held(status_held), .ref_lost(pclk_ref_lost),
        .auto_relock(reg_auto_relock), .manual(reg_manual), .gear(reg_gear),
        .band(reg_band), .trim(reg_trim), .restart_toggle(reg_restart));

    cirmo_sync #(.WIDTH(14), .RESET({1'b1, 1'b0, 2'd0, 5'd16, 5'd16})) config_sync (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .d({reg_auto_relock, reg_manual, reg_gear, reg_band, reg_trim}),
        .q({auto_relock, manual, gear, band, trim_value}));

    cirmo_sync restart_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(reg_restart),
                             .q(restart_seen));

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            restart_last_q <= 1'b0;
        end else begin
            restart_last_q <= restart_seen;
        end
    end

    assign restart = restart_seen != restart_last_q;

    cirmo_sync lost_ref_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost),
                               .q(ref_lost_seen));
    cirmo_sync lost_pclk_sync (.clk(pclk), .rst_n(pclk_rst_n), .d(ref_lost),
                               .q(pclk_ref_lost));

    // ------------------------------------------------------------------------
    // Counter and watchdog
    // ------------------------------------------------------------------------
    logic       mark;
    logic       counted;
    logic [9:0] count;

    cirmo_counter counter (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .mark(mark), .counted(counted),
        .count(count), .pre_clk(pre_clk), .pre_rst_n(pre_rst_n));

    cirmo_watchdog watchdog (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .pre_clk(pre_clk), .pre_rst_n(pre_rst_n),
        .ref_lost(ref_lost));

    // ------------------------------------------------------------------------
    // Detector decision and window miss
    // ------------------------------------------------------------------------
    logic early_held;
    logic miss_held;

    cirmo_capture capture (
        .clk(ref_clk), .rst_n(ref_rst_n), .early(early), .miss(miss),
        .early_held(early_held), .miss_held(miss_held));

    // ------------------------------------------------------------------------
    // Sequencer, trim search and lock detector
    // ------------------------------------------------------------------------
    logic       run;
    logic       hold_acq;
    logic       hold_track;
    logic       lock_lost;
    logic       trim_clear;
    logic       trim_start;
    logic       trim_load;
    logic       inj_en_ref;
    logic       cp_en_ref;
    logic [3:0] state;
    logic [7:0] monitor;
    logic [7:0] losses;

    cirmo_sequencer sequencer (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .auto_relock(auto_relock), .manual(manual), .gear(gear), .band(band),
        .restart(restart), .ref_lost(ref_lost_seen),
        .mark(mark), .counted(counted), .count(count),
        .run(run), .hold_acq(hold_acq), .hold_track(hold_track), .locked(locked),
        .lost(lock_lost),
        .trim_clear(trim_clear), .trim_start(trim_start), .trim_load(trim_load),
        .coarse(coarse), .vf_preset(vf_preset), .align(align), .inj_en(inj_en_ref),
        .cp_en(cp_en_ref), .fup(fup), .fdn(fdn), .search_fail(search_fail),
        .state(state), .monitor(monitor), .losses(losses));

    cirmo_trim trim_search (
        .clk(ref_clk), .rst_n(ref_rst_n), .clear(trim_clear), .start(trim_start),
        .load(trim_load), .value(trim_value), .early(early_held), .trim(trim),
        .cal_en(cal_en));

    cirmo_lock lock (
        .clk(ref_clk), .rst_n(ref_rst_n), .run(run), .early(early_held), .miss(miss_held),
        .hold_acq(hold_acq), .hold_track(hold_track),
        .boost(boost), .locked(locked), .lost(lock_lost));

    // ------------------------------------------------------------------------
    // Status to pclk
    // ------------------------------------------------------------------------
    cirmo_handshake #(.WIDTH(32)) status (
        .src_clk(ref_clk), .src_rst_n(ref_rst_n), .send(1'b1),
        .data({losses, monitor, trim, coarse, state, search_fail, locked}),
        .dst_clk(pclk), .dst_rst_n(pclk_rst_n), .arrive(status_arrive),
        .held(status_held));

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // The watchdog flag comes from the pre_clk domain and drops injection and
    // pump at once, also when the reference has stopped.
    assign inj_en  = inj_en_ref && !ref_lost;
    assign cp_en   = cp_en_ref && !ref_lost;
    assign ring_en = 1'b1;
    assign pready  = 1'b1;

endmodule
