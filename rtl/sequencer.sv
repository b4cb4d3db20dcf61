// -----------------------------------------------------------------------------
// sequencer.sv  Lane states, time-outs, causes and training time
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module sequencer (
    input  logic        ck2,
    input  logic        rst_n,

    input  logic        bias_ready,
    input  logic        idle_q,
    input  logic        scan_req,
    input  logic        retrain_req,

    output logic        go,
    output logic [1:0]  job,
    input  logic        job_done,
    input  logic [3:0]  job_cause,

    output logic [3:0]  state,
    output logic [3:0]  cause,
    output logic        trained,
    output logic        map_valid,
    output logic [31:0] cycles
);

    // -------------------------------------------------------------------------
    // States, jobs and limits in CK2 cycles
    // -------------------------------------------------------------------------
    localparam logic [3:0]  RESET   = 4'd0;
    localparam logic [3:0]  BIAS    = 4'd1;
    localparam logic [3:0]  TRIM    = 4'd2;
    localparam logic [3:0]  TRAIN   = 4'd3;
    localparam logic [3:0]  MISSION = 4'd4;
    localparam logic [3:0]  IDLE    = 4'd5;
    localparam logic [3:0]  SCAN    = 4'd6;
    localparam logic [3:0]  RETRAIN = 4'd7;
    localparam logic [3:0]  FAIL    = 4'd8;

    localparam logic [1:0]  JOB_TRIM    = 2'd0;
    localparam logic [1:0]  JOB_TRAIN   = 2'd1;
    localparam logic [1:0]  JOB_SCAN    = 2'd2;
    localparam logic [1:0]  JOB_RETRAIN = 2'd3;

    localparam logic [18:0] BIAS_WAIT     = 19'd2000;
    localparam logic [18:0] BIAS_LIMIT    = 19'd4000;
    localparam logic [18:0] TRIM_LIMIT    = 19'd4000;
    localparam logic [18:0] TRAIN_LIMIT   = 19'd380000;
    localparam logic [18:0] SCAN_LIMIT    = 19'd80000;
    localparam logic [18:0] RETRAIN_LIMIT = 19'd60000;

    localparam logic [3:0]  CAUSE_BIAS    = 4'd1;
    localparam logic [3:0]  CAUSE_TRIM    = 4'd2;
    localparam logic [3:0]  CAUSE_TRAIN   = 4'd3;
    localparam logic [3:0]  CAUSE_SCAN    = 4'd4;
    localparam logic [3:0]  CAUSE_RETRAIN = 4'd5;

    logic [18:0] timer;
    logic [3:0]  next;
    logic [3:0]  next_cause;
    logic        next_go;
    logic [1:0]  next_job;
    logic        expired;

    // time-outs
    always_comb begin
        case (state)
            BIAS:    expired = (timer == BIAS_LIMIT - 19'd1);
            TRIM:    expired = (timer == TRIM_LIMIT - 19'd1);
            TRAIN:   expired = (timer == TRAIN_LIMIT - 19'd1);
            SCAN:    expired = (timer == SCAN_LIMIT - 19'd1);
            RETRAIN: expired = (timer == RETRAIN_LIMIT - 19'd1);
            default: expired = 1'b0;
        endcase
    end

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------
    // A job that ends at the edge its time-out expires counts as ended.
    always_comb begin
        next       = state;
        next_cause = cause;
        next_go    = 1'b0;
        next_job   = job;
        case (state)
            RESET: next = BIAS;
            BIAS: begin
                if (timer >= BIAS_WAIT - 19'd1 && bias_ready) begin
                    next     = TRIM;
                    next_go  = 1'b1;
                    next_job = JOB_TRIM;
                end else if (expired) begin
                    next       = FAIL;
                    next_cause = CAUSE_BIAS;
                end
            end
            TRIM: begin
                if (job_done) begin
                    next     = TRAIN;
                    next_go  = 1'b1;
                    next_job = JOB_TRAIN;
                end else if (expired) begin
                    next       = FAIL;
                    next_cause = CAUSE_TRIM;
                end
            end
            TRAIN: begin
                if (job_done) begin
                    next       = (job_cause == 4'd0) ? MISSION : FAIL;
                    next_cause = job_cause;
                end else if (expired) begin
                    next       = FAIL;
                    next_cause = CAUSE_TRAIN;
                end
            end
            MISSION: begin
                if (idle_q)
                    next = IDLE;
                else if (scan_req) begin
                    next     = SCAN;
                    next_go  = 1'b1;
                    next_job = JOB_SCAN;
                end
            end
            IDLE: begin
                if (!idle_q)
                    next = MISSION;
                else if (retrain_req) begin
                    next     = RETRAIN;
                    next_go  = 1'b1;
                    next_job = JOB_RETRAIN;
                end
            end
            SCAN: begin
                if (job_done)
                    next = MISSION;
                else if (expired) begin
                    next       = FAIL;
                    next_cause = CAUSE_SCAN;
                end
            end
            RETRAIN: begin
                if (job_done)
                    next = MISSION;
                else if (expired) begin
                    next       = FAIL;
                    next_cause = CAUSE_RETRAIN;
                end
            end
            default: next = FAIL;
        endcase
    end

    // -------------------------------------------------------------------------
    // State, flags and the training time
    // -------------------------------------------------------------------------
    // cycles counts from reset release to MISSION, and again from the
    // retrain request to MISSION.
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            state     <= RESET;
            cause     <= '0;
            timer     <= '0;
            go        <= 1'b0;
            job       <= JOB_TRIM;
            trained   <= 1'b0;
            map_valid <= 1'b0;
            cycles    <= '0;
        end else begin
            state <= next;
            cause <= next_cause;
            go    <= next_go;
            job   <= next_job;
            timer <= (next != state) ? '0 : timer + 19'd1;

            if (state == TRAIN && next == MISSION)
                trained <= 1'b1;
            if (state == MISSION && next == SCAN)
                map_valid <= 1'b0;
            if (state == SCAN && next == MISSION)
                map_valid <= 1'b1;

            if (state == IDLE && next == RETRAIN)
                cycles <= '0;
            else if (state == RESET || state == BIAS || state == TRIM || state == TRAIN || state == RETRAIN)
                cycles <= cycles + 32'd1;
        end
    end

endmodule
