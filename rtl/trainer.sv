// -----------------------------------------------------------------------------
// trainer.sv  Trim, acquisition, code search and the point runner
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module trainer (
    input  logic        ck2,
    input  logic        rst_n,

    input  logic        go,
    input  logic [1:0]  job,
    input  logic        cancel,
    output logic        busy,
    output logic        done,
    output logic [3:0]  cause,

    input  logic [10:0] reg_pg1r,
    input  logic [10:0] reg_pg2r,
    input  logic [10:0] reg_pg1f,
    input  logic [10:0] reg_pg2f,
    input  logic [7:0]  reg_phase,
    input  logic [5:0]  reg_thr,
    input  logic [6:0]  reg_trim,

    output logic        tr_we,
    output logic [10:0] tr_pg1r,
    output logic [10:0] tr_pg2r,
    output logic [10:0] tr_pg1f,
    output logic [10:0] tr_pg2f,
    output logic [7:0]  tr_phase,
    output logic [5:0]  tr_thr,
    output logic [6:0]  tr_trim,

    output logic        start,
    input  logic        point_done,
    input  logic [8:0]  errors,
    input  logic [8:0]  ones,
    input  logic        lock_refused,
    input  logic        inverted,

    output logic        cross_go,
    output logic        scan_go,
    output logic        init,
    output logic [7:0]  init_pc,
    output logic        snap,
    output logic        restore,
    input  logic        pt_req,
    input  logic [7:0]  pt_phase,
    input  logic [5:0]  pt_thr,
    output logic        pt_ack,
    input  logic        cross_done,
    input  logic [7:0]  cross_score,
    input  logic        scan_done,
    input  logic [7:0]  pc,
    input  logic [5:0]  thr_centre,

    output logic [7:0]  score,
    output logic [15:0] crosses,
    output logic [15:0] points
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam logic [1:0]  JOB_TRIM    = 2'd0;
    localparam logic [1:0]  JOB_TRAIN   = 2'd1;
    localparam logic [1:0]  JOB_SCAN    = 2'd2;
    localparam logic [1:0]  JOB_RETRAIN = 2'd3;

    localparam logic [5:0]  THR_ZERO    = 6'd32;
    localparam logic [8:0]  HALF_ONES   = 9'd128;
    localparam logic [8:0]  ONES_LOW    = 9'd64;
    localparam logic [8:0]  ONES_HIGH   = 9'd192;
    localparam logic [15:0] CAP         = 16'd64;
    localparam logic [4:0]  WAKE        = 5'd16;
    localparam logic [3:0]  LAST_COORD  = 4'd11;
    localparam logic [3:0]  LAST_HEIGHT = 4'd3;
    localparam logic [4:0]  HSUM_MAX    = 5'd15;

    localparam logic [3:0]  CAUSE_NO_EYE     = 4'd6;
    localparam logic [3:0]  CAUSE_STUCK_LOW  = 4'd7;
    localparam logic [3:0]  CAUSE_STUCK_HIGH = 4'd8;
    localparam logic [3:0]  CAUSE_INVERTED   = 4'd9;

    // pulse index in register order (pg1r 0, pg2r 1, pg1f 2, pg2f 3)
    localparam logic [1:0]  PG2R = 2'd1;
    localparam logic [1:0]  PG2F = 2'd3;

    // -------------------------------------------------------------------------
    // Coordinate moves
    // -------------------------------------------------------------------------
    // code = {offset[10:8], tap_a[7:6], tap_b[5:4], height[3:0]}
    // Coordinates in climbing order. Heights are 0 to 3 and tap B 8 to 11,
    // both in pulse order. PG2R's offset and tap A are 4 and 5, PG2F's 6 and 7.
    function automatic logic [1:0] coord_pulse(input logic [3:0] coord);
        case (coord)
            4'd4, 4'd5: return PG2R;
            4'd6, 4'd7: return PG2F;
            default:    return coord[1:0];
        endcase
    endfunction

    // field code (height 0, tap B 1, tap A 2, offset 3)
    function automatic logic [1:0] coord_field(input logic [3:0] coord);
        case (coord)
            4'd4, 4'd6: return 2'd3;
            4'd5, 4'd7: return 2'd2;
            default:    return (coord < 4'd4) ? 2'd0 : 2'd1;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Acquisition centre
    // -------------------------------------------------------------------------
    // Middle phase of the longest run of open acquisition points, the eight
    // points taken as a ring one UI round, the earliest run on a tie. A cross
    // centred on a closed point never moves, and the lowest open point can
    // sit on the eye's edge.
    function automatic logic [7:0] acquisition_centre(input logic [7:0] opened);
        logic [3:0] length, run;
        logic [2:0] origin;
        logic       counting;
        length = '0;
        origin = '0;
        if (&opened)
            return 8'd14;
        for (int first = 0; first < 8; first++) begin
            if (opened[first] && !opened[(first + 7) % 8]) begin
                run      = '0;
                counting = 1'b1;
                for (int k = 0; k < 8; k++) begin
                    counting = counting && opened[(first + k) % 8];
                    if (counting)
                        run = run + 4'd1;
                end
                if (run > length) begin
                    length = run;
                    origin = 3'(first);
                end
            end
        end
        return ({3'd0, origin, 2'd0} + {3'd0, length, 1'b0} - 8'd2) & 8'd31;
    endfunction

    // Returns {valid, codes}. A height step up past HSUM_MAX takes one code
    // from the partner pulse instead, and is refused when the partner is at 0.
    function automatic logic [44:0] move(input logic [43:0] codes, input logic [3:0] coord,
                                         input logic down);
        logic [43:0] moved;
        logic [10:0] code, other;
        logic [1:0]  pulse;
        logic [1:0]  partner;
        logic [1:0]  field;
        logic [3:0]  value;
        logic [3:0]  top;
        logic [3:0]  stepped;
        logic        valid;

        pulse   = coord_pulse(coord);
        partner = pulse ^ 2'd1;
        field   = coord_field(coord);
        code    = codes[11 * pulse +: 11];
        other   = codes[11 * partner +: 11];
        case (field)
            2'd0:    begin value = code[3:0];          top = 4'd15; end
            2'd1:    begin value = {2'd0, code[5:4]};  top = 4'd3;  end
            2'd2:    begin value = {2'd0, code[7:6]};  top = 4'd3;  end
            default: begin value = {1'b0, code[10:8]}; top = 4'd7;  end
        endcase
        valid   = down ? (value != 4'd0) : (value != top);
        stepped = down ? value - 4'd1 : value + 4'd1;
        case (field)
            2'd0:    code[3:0]  = stepped;
            2'd1:    code[5:4]  = stepped[1:0];
            2'd2:    code[7:6]  = stepped[1:0];
            default: code[10:8] = stepped[2:0];
        endcase
        if (field == 2'd0 && !down && ({1'b0, stepped} + {1'b0, other[3:0]} > HSUM_MAX)) begin
            if (other[3:0] == 4'd0)
                valid = 1'b0;
            else
                other[3:0] = other[3:0] - 4'd1;
        end

        for (int k = 0; k < 4; k++) begin
            if (2'(k) == pulse)
                moved[11 * k +: 11] = code;
            else if (2'(k) == partner && field == 2'd0)
                moved[11 * k +: 11] = other;
            else
                moved[11 * k +: 11] = codes[11 * k +: 11];
        end
        return {valid, moved};
    endfunction

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    typedef enum logic [4:0] {
        T_IDLE, T_TRIM_POINT, T_TRIM_WAIT, T_TRIM_END,
        T_ACQ_POINT, T_ACQ_WAIT, T_ACQ_END,
        T_SWEEP_CROSS, T_SWEEP_WAIT,
        T_WAKE, T_FIRST_WAIT,
        T_CLIMB_MOVE, T_CLIMB_WAIT, T_CLIMB_NEXT, T_CLIMB_COORD,
        T_SCAN_WAIT, T_FINISH, T_SETTLE, T_WRITE, T_WRITE_WAIT, T_DONE
    } task_t;

    typedef enum logic [1:0] {R_IDLE, R_LOAD, R_START, R_WAIT} run_t;

    task_t            now;
    run_t             runner;
    logic [1:0]       job_now;
    logic [3:0][10:0] current, trial;
    logic [7:0]       own_phase, saved_phase;
    logic [5:0]       own_thr, saved_thr;
    logic [6:0]       own_trim, trim_found;
    logic             own_run, own_write, own_ran;
    logic             cross_point;
    logic [7:0]       set_phase;
    logic [5:0]       set_thr;
    logic [2:0]       counter;
    logic [4:0]       wake;
    logic             found, all_low, all_high, all_inverted;
    logic [7:0]       opened;
    logic             sweep_f;
    logic [7:0]       best;
    logic [3:0]       coord;
    logic             down, moved, round_moved, second, single;
    logic [3:0]       end_cause;
    logic [44:0]      step_result;
    logic             point_open;

    assign point_open  = (errors == 9'd0);
    assign step_result = move(current, coord, down);
    assign busy        = (now != T_IDLE);

    // -------------------------------------------------------------------------
    // Point runner
    // -------------------------------------------------------------------------
    // The registers take the write one edge before start, so every setting
    // the slice and the sampler see is stable from the start edge on.
    assign tr_we    = (runner == R_LOAD);
    assign start    = (runner == R_START);
    assign tr_pg1r  = trial[0];
    assign tr_pg2r  = trial[1];
    assign tr_pg1f  = trial[2];
    assign tr_pg2f  = trial[3];
    assign tr_phase = set_phase;
    assign tr_thr   = set_thr;
    assign tr_trim  = own_trim;
    assign pt_ack   = (runner == R_WAIT) && point_done && cross_point;
    assign own_ran  = ((runner == R_WAIT) && point_done && !cross_point)
                   || ((runner == R_LOAD) && own_write);

    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            runner      <= R_IDLE;
            cross_point <= 1'b0;
            set_phase   <= '0;
            set_thr     <= THR_ZERO;
            points      <= '0;
        end else begin
            case (runner)
                R_IDLE: begin
                    if (pt_req) begin
                        cross_point <= 1'b1;
                        set_phase   <= pt_phase;
                        set_thr     <= pt_thr;
                        runner      <= R_LOAD;
                    end else if (own_run || own_write) begin
                        cross_point <= 1'b0;
                        set_phase   <= own_phase;
                        set_thr     <= own_thr;
                        runner      <= R_LOAD;
                    end
                end
                R_LOAD: begin
                    if (own_write)
                        runner <= R_IDLE;
                    else
                        runner <= R_START;
                end
                R_START: begin
                    if (job_now != JOB_SCAN)
                        points <= points + 16'd1;
                    runner <= R_WAIT;
                end
                default: if (point_done) runner <= R_IDLE;
            endcase
            if (go && (job == JOB_TRIM || job == JOB_RETRAIN))
                points <= '0;
            if (cancel)
                runner <= R_IDLE;
        end
    end

    // -------------------------------------------------------------------------
    // Jobs
    // -------------------------------------------------------------------------
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            now          <= T_IDLE;
            job_now      <= JOB_TRIM;
            current      <= '0;
            trial        <= '0;
            own_phase    <= '0;
            own_thr      <= THR_ZERO;
            own_trim     <= '0;
            saved_phase  <= '0;
            saved_thr    <= THR_ZERO;
            trim_found   <= '0;
            own_run      <= 1'b0;
            own_write    <= 1'b0;
            counter      <= '0;
            wake         <= '0;
            found        <= 1'b0;
            all_low      <= 1'b0;
            all_high     <= 1'b0;
            all_inverted <= 1'b0;
            opened       <= '0;
            sweep_f      <= 1'b0;
            best         <= '0;
            coord        <= '0;
            down         <= 1'b0;
            moved        <= 1'b0;
            round_moved  <= 1'b0;
            second       <= 1'b0;
            single       <= 1'b0;
            end_cause    <= '0;
            cross_go     <= 1'b0;
            scan_go      <= 1'b0;
            init         <= 1'b0;
            init_pc      <= '0;
            snap         <= 1'b0;
            restore      <= 1'b0;
            done         <= 1'b0;
            cause        <= '0;
            score        <= '0;
            crosses      <= '0;
        end else begin
            own_run  <= 1'b0;
            cross_go <= 1'b0;
            scan_go  <= 1'b0;
            init     <= 1'b0;
            snap     <= 1'b0;
            restore  <= 1'b0;
            done     <= 1'b0;

            case (now)
                T_IDLE: begin
                    if (go) begin
                        job_now     <= job;
                        current     <= {reg_pg2f, reg_pg1f, reg_pg2r, reg_pg1r};
                        trial       <= {reg_pg2f, reg_pg1f, reg_pg2r, reg_pg1r};
                        own_phase   <= reg_phase;
                        own_thr     <= reg_thr;
                        own_trim    <= reg_trim;
                        saved_phase <= reg_phase;
                        saved_thr   <= reg_thr;
                        end_cause   <= '0;
                        case (job)
                            JOB_TRIM: begin
                                crosses    <= '0;
                                trim_found <= '0;
                                counter    <= 3'd6;
                                now        <= T_TRIM_POINT;
                            end
                            JOB_TRAIN: begin
                                found        <= 1'b0;
                                opened       <= '0;
                                all_low      <= 1'b1;
                                all_high     <= 1'b1;
                                all_inverted <= 1'b1;
                                counter      <= '0;
                                now          <= T_ACQ_POINT;
                            end
                            JOB_SCAN: begin
                                scan_go <= 1'b1;
                                now     <= T_SCAN_WAIT;
                            end
                            default: begin
                                crosses <= '0;
                                wake    <= '0;
                                now     <= T_WAKE;
                            end
                        endcase
                    end
                end

                // trim by successive approximation, pd held
                T_TRIM_POINT: begin
                    own_trim  <= trim_found | (7'd1 << counter);
                    own_thr   <= THR_ZERO;
                    own_phase <= saved_phase;
                    own_run   <= 1'b1;
                    now       <= T_TRIM_WAIT;
                end
                T_TRIM_WAIT: begin
                    if (own_ran) begin
                        if (ones > HALF_ONES)
                            trim_found <= own_trim;
                        if (counter == 3'd0)
                            now <= T_TRIM_END;
                        else begin
                            counter <= counter - 3'd1;
                            now     <= T_TRIM_POINT;
                        end
                    end
                end
                T_TRIM_END: begin
                    own_trim  <= trim_found;
                    own_thr   <= saved_thr;
                    own_phase <= saved_phase;
                    now       <= T_WRITE;
                end

                // acquisition at phases 0 to 28
                T_ACQ_POINT: begin
                    own_phase <= {3'd0, counter, 2'd0};
                    own_thr   <= THR_ZERO;
                    own_run   <= 1'b1;
                    now       <= T_ACQ_WAIT;
                end
                T_ACQ_WAIT: begin
                    if (own_ran) begin
                        if (point_open) begin
                            found           <= 1'b1;
                            opened[counter] <= 1'b1;
                        end
                        all_low      <= all_low && (lock_refused || ones < ONES_LOW);
                        all_high     <= all_high && (ones > ONES_HIGH);
                        all_inverted <= all_inverted && inverted;
                        if (counter == 3'd7)
                            now <= T_ACQ_END;
                        else begin
                            counter <= counter + 3'd1;
                            now     <= T_ACQ_POINT;
                        end
                    end
                end
                T_ACQ_END: begin
                    if (found) begin
                        init    <= 1'b1;
                        init_pc <= acquisition_centre(opened);
                        sweep_f <= 1'b0;
                        counter <= '0;
                        now     <= T_SWEEP_CROSS;
                    end else begin
                        if (all_low)
                            end_cause <= CAUSE_STUCK_LOW;
                        else if (all_high)
                            end_cause <= CAUSE_STUCK_HIGH;
                        else if (all_inverted)
                            end_cause <= CAUSE_INVERTED;
                        else
                            end_cause <= CAUSE_NO_EYE;
                        now <= T_DONE;
                    end
                end

                // PG2 offsets, ties to the lowest
                T_SWEEP_CROSS: begin
                    trial <= current;
                    if (sweep_f)
                        trial[PG2F][10:8] <= counter;
                    else
                        trial[PG2R][10:8] <= counter;
                    cross_go <= 1'b1;
                    crosses  <= crosses + 16'd1;
                    now      <= T_SWEEP_WAIT;
                end
                T_SWEEP_WAIT: begin
                    if (cross_done) begin
                        if (counter == 3'd0 || cross_score > best) begin
                            best    <= cross_score;
                            current <= trial;
                            snap    <= 1'b1;
                        end else
                            restore <= 1'b1;
                        counter <= counter + 3'd1;
                        if (counter != 3'd7)
                            now <= T_SWEEP_CROSS;
                        else if (!sweep_f) begin
                            sweep_f <= 1'b1;
                            now     <= T_SWEEP_CROSS;
                        end else begin
                            coord       <= '0;
                            down        <= 1'b0;
                            moved       <= 1'b0;
                            round_moved <= 1'b0;
                            second      <= 1'b0;
                            single      <= 1'b0;
                            now         <= T_CLIMB_MOVE;
                        end
                    end
                end

                // retrain wake and first cross
                T_WAKE: begin
                    wake <= wake + 5'd1;
                    if (wake == WAKE - 5'd1) begin
                        cross_go <= 1'b1;
                        crosses  <= crosses + 16'd1;
                        now      <= T_FIRST_WAIT;
                    end
                end
                T_FIRST_WAIT: begin
                    if (cross_done) begin
                        best        <= cross_score;
                        snap        <= 1'b1;
                        coord       <= '0;
                        down        <= 1'b0;
                        moved       <= 1'b0;
                        round_moved <= 1'b0;
                        second      <= 1'b0;
                        single      <= 1'b1;
                        now         <= T_CLIMB_MOVE;
                    end
                end

                // coordinate climbs
                T_CLIMB_MOVE: begin
                    if (!step_result[44])
                        now <= T_CLIMB_NEXT;
                    else if (crosses == CAP)
                        now <= T_FINISH;
                    else begin
                        trial    <= step_result[43:0];
                        cross_go <= 1'b1;
                        crosses  <= crosses + 16'd1;
                        now      <= T_CLIMB_WAIT;
                    end
                end
                T_CLIMB_WAIT: begin
                    if (cross_done) begin
                        if (cross_score > best) begin
                            best    <= cross_score;
                            current <= trial;
                            moved   <= 1'b1;
                            snap    <= 1'b1;
                            if (single)
                                now <= T_CLIMB_COORD;
                            else
                                now <= T_CLIMB_MOVE;
                        end else begin
                            restore <= 1'b1;
                            now     <= T_CLIMB_NEXT;
                        end
                    end
                end
                T_CLIMB_NEXT: begin
                    if (!down && !moved) begin
                        down <= 1'b1;
                        now  <= T_CLIMB_MOVE;
                    end else
                        now <= T_CLIMB_COORD;
                end
                T_CLIMB_COORD: begin
                    down  <= 1'b0;
                    moved <= 1'b0;
                    if (coord != (single ? LAST_HEIGHT : LAST_COORD)) begin
                        coord       <= coord + 4'd1;
                        round_moved <= round_moved || moved;
                        now         <= T_CLIMB_MOVE;
                    end else if (!single && !second && (round_moved || moved)) begin
                        coord       <= '0;
                        round_moved <= 1'b0;
                        second      <= 1'b1;
                        now         <= T_CLIMB_MOVE;
                    end else
                        now <= T_FINISH;
                end

                // restore the accepted cross
                T_FINISH: begin
                    restore <= 1'b1;
                    now     <= T_SETTLE;
                end
                T_SETTLE: begin
                    if (!restore) begin
                        trial     <= current;
                        own_phase <= pc;
                        own_thr   <= thr_centre;
                        score     <= best;
                        if (job_now == JOB_TRAIN && best == 8'd0)
                            end_cause <= CAUSE_NO_EYE;
                        now <= T_WRITE;
                    end
                end

                // scan, then the settings back
                T_SCAN_WAIT: begin
                    if (scan_done) begin
                        own_phase <= saved_phase;
                        own_thr   <= saved_thr;
                        now       <= T_WRITE;
                    end
                end

                T_WRITE: begin
                    own_write <= 1'b1;
                    now       <= T_WRITE_WAIT;
                end
                T_WRITE_WAIT: begin
                    if (own_ran) begin
                        own_write <= 1'b0;
                        now       <= T_DONE;
                    end
                end
                T_DONE: begin
                    done  <= 1'b1;
                    cause <= end_cause;
                    now   <= T_IDLE;
                end

                default: now <= T_IDLE;
            endcase

            if (cancel) begin
                now       <= T_IDLE;
                own_write <= 1'b0;
            end
        end
    end

endmodule
