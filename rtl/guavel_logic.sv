// -----------------------------------------------------------------------------
// guavel_logic.sv  Logic of the transmit slice
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module guavel_logic (
    input  logic        ckw,
    input  logic        ck2,
    input  logic        rst_n,

    input  logic [31:0] din,
    output logic [7:0]  d,
    output logic        pd,
    input  logic        idle,
    input  logic        bias_ready,

    input  logic        samp_q,
    output logic        samp_en,
    output logic [7:0]  phase,
    output logic [5:0]  thr,
    output logic [6:0]  trim,
    output logic [10:0] code_pg1r,
    output logic [10:0] code_pg2r,
    output logic [10:0] code_pg1f,
    output logic [10:0] code_pg2f,

    input  logic [8:0]  reg_addr,
    input  logic        reg_we,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [3:0]  state
);

    localparam logic [3:0] TRIM    = 4'd2;
    localparam logic [3:0] TRAIN   = 4'd3;
    localparam logic [3:0] MISSION = 4'd4;
    localparam logic [3:0] IDLE    = 4'd5;
    localparam logic [3:0] SCAN    = 4'd6;
    localparam logic [3:0] RETRAIN = 4'd7;
    localparam logic [3:0] FAIL    = 4'd8;
    localparam logic [1:0] PRBS7   = 2'd1;

    // -------------------------------------------------------------------------
    // Reset release on CK2
    // -------------------------------------------------------------------------
    logic [1:0] release_pipe;
    logic       rst_sync_n;

    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n)
            release_pipe <= 2'b00;
        else
            release_pipe <= {release_pipe[0], 1'b1};
    end

    assign rst_sync_n = release_pipe[1];

    // -------------------------------------------------------------------------
    // Nets
    // -------------------------------------------------------------------------
    logic [31:0] word;
    logic [1:0]  host_pattern, pattern;
    logic        dec;
    logic        start;
    logic        check_busy, check_done, check_closed;
    logic [8:0]  errors, ones;
    logic        lock_refused, inverted;

    logic        tr_we;
    logic [10:0] tr_pg1r, tr_pg2r, tr_pg1f, tr_pg2f;
    logic [7:0]  tr_phase;
    logic [5:0]  tr_thr;
    logic [6:0]  tr_trim;

    logic [3:0]  cause;
    logic        trained, map_valid;
    logic [7:0]  score;
    logic [15:0] crosses, points;
    logic [31:0] cycles;
    logic [7:0]  map_raddr, map_waddr;
    logic [8:0]  map_rdata, map_wdata;
    logic        map_we;
    logic        scan_req, retrain_req, hsum_flag, phase_written;

    logic        go, job_done, trainer_busy;
    logic [1:0]  job;
    logic [3:0]  job_cause;

    logic        cross_go, scan_go, init, snap, restore;
    logic [7:0]  init_pc, pc;
    logic        pt_req, pt_ack;
    logic [7:0]  pt_phase;
    logic [5:0]  pt_thr;
    logic        cross_done, scan_done;
    logic [7:0]  cross_score;
    logic [5:0]  thr_centre;

    // -------------------------------------------------------------------------
    // Idle pin, PD, pattern and sampler enable
    // -------------------------------------------------------------------------
    // In MISSION and IDLE the PD register takes the pin itself, so the edge
    // that registers idle = 0 also releases PD (R8).
    logic idle_q;
    logic in_mission;

    assign in_mission = (state == MISSION) || (state == IDLE);

    always_ff @(posedge ck2 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            idle_q <= 1'b0;
            pd     <= 1'b1;
        end else begin
            idle_q <= idle;
            if (in_mission)
                pd <= idle;
            else
                pd <= !(state == TRAIN || state == SCAN || state == RETRAIN);
        end
    end

    assign pattern = in_mission ? host_pattern : PRBS7;
    assign samp_en = (state == TRIM) || (state == TRAIN) || (state == SCAN) || (state == RETRAIN);

    // -------------------------------------------------------------------------
    // Data path
    // -------------------------------------------------------------------------
    prbs_gen u_gen (
        .ckw     (ckw),
        .rst_n   (rst_sync_n),
        .pattern (pattern),
        .din     (din),
        .word    (word)
    );

    ser32to8 u_ser (
        .ckw   (ckw),
        .ck2   (ck2),
        .rst_n (rst_sync_n),
        .word  (word),
        .d     (d)
    );

    // -------------------------------------------------------------------------
    // Sampler path and the point engine
    // -------------------------------------------------------------------------
    sampler_capture u_capture (
        .ck2    (ck2),
        .rst_n  (rst_sync_n),
        .samp_q (samp_q),
        .phase  (phase),
        .choose (start),
        .dec    (dec)
    );

    prbs_check u_check (
        .ck2          (ck2),
        .rst_n        (rst_sync_n),
        .start        (start),
        .dec          (dec),
        .busy         (check_busy),
        .done         (check_done),
        .errors       (errors),
        .ones         (ones),
        .lock_refused (lock_refused),
        .inverted     (inverted),
        .closed       (check_closed)
    );

    // -------------------------------------------------------------------------
    // Registers and map
    // -------------------------------------------------------------------------
    registers u_regs (
        .ck2           (ck2),
        .rst_n         (rst_sync_n),
        .addr          (reg_addr),
        .we            (reg_we),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .tr_we         (tr_we),
        .tr_pg1r       (tr_pg1r),
        .tr_pg2r       (tr_pg2r),
        .tr_pg1f       (tr_pg1f),
        .tr_pg2f       (tr_pg2f),
        .tr_phase      (tr_phase),
        .tr_thr        (tr_thr),
        .tr_trim       (tr_trim),
        .state         (state),
        .cause         (cause),
        .trained       (trained),
        .map_valid     (map_valid),
        .score         (score),
        .crosses       (crosses),
        .points        (points),
        .cycles        (cycles),
        .map_addr      (map_raddr),
        .map_data      (map_rdata),
        .pg1r          (code_pg1r),
        .pg2r          (code_pg2r),
        .pg1f          (code_pg1f),
        .pg2f          (code_pg2f),
        .phase         (phase),
        .thr           (thr),
        .trim          (trim),
        .pattern       (host_pattern),
        .scan_req      (scan_req),
        .retrain_req   (retrain_req),
        .hsum_flag     (hsum_flag),
        .phase_written (phase_written)
    );

    scan_map u_map (
        .ck2   (ck2),
        .we    (map_we),
        .waddr (map_waddr),
        .wdata (map_wdata),
        .raddr (map_raddr),
        .rdata (map_rdata)
    );

    // -------------------------------------------------------------------------
    // Cross, trainer and sequencer
    // -------------------------------------------------------------------------
    // A host PHASE write moves the cross centre only between jobs.
    cross_scan u_cross (
        .ck2        (ck2),
        .rst_n      (rst_sync_n),
        .cancel     (state == FAIL),
        .cross_go   (cross_go),
        .scan_go    (scan_go),
        .init       (init),
        .init_pc    (init_pc),
        .load       (phase_written && !trainer_busy),
        .load_pc    (phase),
        .snap       (snap),
        .restore    (restore),
        .pt_req     (pt_req),
        .pt_phase   (pt_phase),
        .pt_thr     (pt_thr),
        .pt_ack     (pt_ack),
        .errors     (errors),
        .cross_done (cross_done),
        .score      (cross_score),
        .scan_done  (scan_done),
        .map_we     (map_we),
        .map_addr   (map_waddr),
        .map_data   (map_wdata),
        .pc         (pc),
        .thr_centre (thr_centre)
    );

    trainer u_trainer (
        .ck2          (ck2),
        .rst_n        (rst_sync_n),
        .go           (go),
        .job          (job),
        .cancel       (state == FAIL),
        .busy         (trainer_busy),
        .done         (job_done),
        .cause        (job_cause),
        .reg_pg1r     (code_pg1r),
        .reg_pg2r     (code_pg2r),
        .reg_pg1f     (code_pg1f),
        .reg_pg2f     (code_pg2f),
        .reg_phase    (phase),
        .reg_thr      (thr),
        .reg_trim     (trim),
        .tr_we        (tr_we),
        .tr_pg1r      (tr_pg1r),
        .tr_pg2r      (tr_pg2r),
        .tr_pg1f      (tr_pg1f),
        .tr_pg2f      (tr_pg2f),
        .tr_phase     (tr_phase),
        .tr_thr       (tr_thr),
        .tr_trim      (tr_trim),
        .start        (start),
        .point_done   (check_done),
        .errors       (errors),
        .ones         (ones),
        .lock_refused (lock_refused),
        .inverted     (inverted),
        .cross_go     (cross_go),
        .scan_go      (scan_go),
        .init         (init),
        .init_pc      (init_pc),
        .snap         (snap),
        .restore      (restore),
        .pt_req       (pt_req),
        .pt_phase     (pt_phase),
        .pt_thr       (pt_thr),
        .pt_ack       (pt_ack),
        .cross_done   (cross_done),
        .cross_score  (cross_score),
        .scan_done    (scan_done),
        .pc           (pc),
        .thr_centre   (thr_centre),
        .score        (score),
        .crosses      (crosses),
        .points       (points)
    );

    sequencer u_seq (
        .ck2         (ck2),
        .rst_n       (rst_sync_n),
        .bias_ready  (bias_ready),
        .idle_q      (idle_q),
        .scan_req    (scan_req),
        .retrain_req (retrain_req),
        .go          (go),
        .job         (job),
        .job_done    (job_done),
        .job_cause   (job_cause),
        .state       (state),
        .cause       (cause),
        .trained     (trained),
        .map_valid   (map_valid),
        .cycles      (cycles)
    );

    // status the top has no use for
    logic unused_status;
    assign unused_status = ^{hsum_flag, check_busy, check_closed};

endmodule
