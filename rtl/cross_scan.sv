// -----------------------------------------------------------------------------
// cross_scan.sv  Cross of four tracked edges, and the margin scan
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module cross_scan (
    input  logic       ck2,
    input  logic       rst_n,
    input  logic       cancel,

    input  logic       cross_go,
    input  logic       scan_go,
    input  logic       init,
    input  logic [7:0] init_pc,
    input  logic       load,
    input  logic [7:0] load_pc,
    input  logic       snap,
    input  logic       restore,

    output logic       pt_req,
    output logic [7:0] pt_phase,
    output logic [5:0] pt_thr,
    input  logic       pt_ack,
    input  logic [8:0] errors,

    output logic       cross_done,
    output logic [7:0] score,
    output logic       scan_done,
    output logic       map_we,
    output logic [7:0] map_addr,
    output logic [8:0] map_data,

    output logic [7:0] pc,
    output logic [5:0] thr_centre
);

    // -------------------------------------------------------------------------
    // Constants and state
    // -------------------------------------------------------------------------
    localparam logic [5:0] EMAX_PHASE = 6'd24;
    localparam logic [5:0] EMAX_THR   = 6'd31;
    localparam logic [5:0] STEP       = 6'd3;
    localparam logic [5:0] THR_ZERO   = 6'd32;

    localparam logic [1:0] ARM_RIGHT  = 2'd0;
    localparam logic [1:0] ARM_LEFT   = 2'd1;
    localparam logic [1:0] ARM_UP     = 2'd2;
    localparam logic [1:0] ARM_DOWN   = 2'd3;

    localparam logic [1:0] MODE_FIRST  = 2'd0;
    localparam logic [1:0] MODE_UP     = 2'd1;
    localparam logic [1:0] MODE_DOWN   = 2'd2;
    localparam logic [1:0] MODE_BISECT = 2'd3;

    typedef enum logic [3:0] {
        S_IDLE, S_ARM, S_WAIT, S_UP, S_DOWN, S_BISECT, S_EDGE,
        S_RECENTRE, S_SCORE, S_DONE, S_SCAN
    } step_t;

    step_t      step;
    logic [1:0] arm;
    logic [1:0] mode;
    logic [5:0] low, high, probe;
    logic [4:0] edge_right, edge_left, edge_up, edge_down;
    logic [7:0] snap_pc;
    logic [4:0] snap_right, snap_left, snap_up, snap_down;
    logic       centre_closed;
    logic       scanning;
    logic [7:0] point;

    // -------------------------------------------------------------------------
    // Arm arithmetic
    // -------------------------------------------------------------------------
    logic              open;
    logic [5:0]        emax;
    logic [4:0]        edge_now;
    logic [5:0]        first;
    logic [5:0]        climbed;
    logic [5:0]        lowered;
    logic [5:0]        middle;
    logic signed [5:0] phase_skew, thr_skew;
    logic signed [5:0] shift;
    logic [5:0]        width_sum, height_sum;
    logic [6:0]        width_twice;
    logic [6:0]        height_open;
    logic [7:0]        score_sum;
    logic              any_zero;

    assign open     = (errors == 9'd0);
    assign emax     = arm[1] ? EMAX_THR : EMAX_PHASE;

    always_comb begin
        case (arm)
            ARM_RIGHT: edge_now = edge_right;
            ARM_LEFT:  edge_now = edge_left;
            ARM_UP:    edge_now = edge_up;
            default:   edge_now = edge_down;
        endcase
    end

    assign first   = (edge_now == 5'd0) ? 6'd0 : {1'b0, edge_now} - 6'd1;
    assign climbed = (probe + STEP > emax) ? emax : probe + STEP;
    assign lowered = (high > STEP) ? high - STEP : 6'd0;
    assign middle  = (low + high) >> 1;

    // recentre shift and threshold centre
    assign phase_skew = $signed({1'b0, edge_right}) - $signed({1'b0, edge_left});
    assign thr_skew   = $signed({1'b0, edge_up}) - $signed({1'b0, edge_down});
    assign shift      = phase_skew >>> 1;
    assign thr_centre = THR_ZERO + 6'(thr_skew >>> 1);

    // score = 2H + V, both openings in 64ths of their arms, 0 when any edge
    // is 0. The sum is taken rather than the smaller share, because on the
    // model's ss_hot eye V was always the smaller and hid every change of
    // width. The phase edges are judged as tracked, before the recentre,
    // since a closed centre can leave both recentred edges above 0 with the
    // width overstated.
    assign width_sum   = {1'b0, edge_right} + {1'b0, edge_left};
    assign height_sum  = {1'b0, edge_up} + {1'b0, edge_down};
    assign width_twice = {width_sum - 6'd1, 1'b0};
    assign height_open = {1'b0, height_sum - 6'd1};
    assign score_sum   = {1'b0, width_twice} + {1'b0, height_open};
    assign any_zero    = centre_closed || (edge_up == 5'd0) || (edge_down == 5'd0);

    // -------------------------------------------------------------------------
    // Probe settings
    // -------------------------------------------------------------------------
    logic [7:0] scan_phase;
    logic [5:0] scan_thr;

    assign scan_phase = pc + {3'd0, point[7:4], 1'b0} - 8'd16;
    assign scan_thr   = {point[3:0], 2'b00};

    always_comb begin
        if (scanning) begin
            pt_phase = scan_phase;
            pt_thr   = scan_thr;
        end else begin
            case (arm)
                ARM_RIGHT: begin pt_phase = pc + {2'd0, probe}; pt_thr = THR_ZERO;         end
                ARM_LEFT:  begin pt_phase = pc - {2'd0, probe}; pt_thr = THR_ZERO;         end
                ARM_UP:    begin pt_phase = pc;                 pt_thr = THR_ZERO + probe; end
                default:   begin pt_phase = pc;                 pt_thr = THR_ZERO - probe; end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            step          <= S_IDLE;
            arm           <= ARM_RIGHT;
            mode          <= MODE_FIRST;
            low           <= '0;
            high          <= '0;
            probe         <= '0;
            pc            <= '0;
            edge_right    <= 5'd1;
            edge_left     <= 5'd1;
            edge_up       <= 5'd1;
            edge_down     <= 5'd1;
            snap_pc       <= '0;
            snap_right    <= 5'd1;
            snap_left     <= 5'd1;
            snap_up       <= 5'd1;
            snap_down     <= 5'd1;
            centre_closed <= 1'b0;
            scanning      <= 1'b0;
            point         <= '0;
            score         <= '0;
            pt_req        <= 1'b0;
            cross_done    <= 1'b0;
            scan_done     <= 1'b0;
            map_we        <= 1'b0;
            map_addr      <= '0;
            map_data      <= '0;
        end else begin
            pt_req     <= 1'b0;
            cross_done <= 1'b0;
            scan_done  <= 1'b0;
            map_we     <= 1'b0;

            case (step)
                S_IDLE: begin
                    if (init) begin
                        pc         <= init_pc;
                        edge_right <= 5'd1;
                        edge_left  <= 5'd1;
                        edge_up    <= 5'd1;
                        edge_down  <= 5'd1;
                    end else if (restore) begin
                        pc         <= snap_pc;
                        edge_right <= snap_right;
                        edge_left  <= snap_left;
                        edge_up    <= snap_up;
                        edge_down  <= snap_down;
                    end else if (load) begin
                        pc <= load_pc;
                    end
                    if (snap) begin
                        snap_pc    <= pc;
                        snap_right <= edge_right;
                        snap_left  <= edge_left;
                        snap_up    <= edge_up;
                        snap_down  <= edge_down;
                    end
                    if (cross_go) begin
                        arm  <= ARM_RIGHT;
                        step <= S_ARM;
                    end else if (scan_go) begin
                        scanning <= 1'b1;
                        point    <= '0;
                        pt_req   <= 1'b1;
                        step     <= S_SCAN;
                    end
                end

                // first probe one inside the last edge
                S_ARM: begin
                    probe  <= first;
                    mode   <= MODE_FIRST;
                    pt_req <= 1'b1;
                    step   <= S_WAIT;
                end

                S_WAIT: begin
                    if (pt_ack) begin
                        case (mode)
                            MODE_FIRST: begin
                                if (open) begin
                                    low   <= probe;
                                    probe <= probe + 6'd1;
                                    step  <= S_UP;
                                end else begin
                                    high <= probe;
                                    step <= S_DOWN;
                                end
                            end
                            MODE_UP: begin
                                if (open) begin
                                    low   <= probe;
                                    probe <= climbed;
                                    step  <= S_UP;
                                end else begin
                                    high <= probe;
                                    step <= S_BISECT;
                                end
                            end
                            MODE_DOWN: begin
                                if (open) begin
                                    low  <= probe;
                                    step <= S_BISECT;
                                end else begin
                                    high <= probe;
                                    step <= S_DOWN;
                                end
                            end
                            default: begin
                                if (open)
                                    low <= probe;
                                else
                                    high <= probe;
                                step <= S_BISECT;
                            end
                        endcase
                    end
                end

                // outward, EMAX never probed
                S_UP: begin
                    if (probe < emax) begin
                        mode   <= MODE_UP;
                        pt_req <= 1'b1;
                        step   <= S_WAIT;
                    end else begin
                        high <= emax;
                        step <= S_BISECT;
                    end
                end

                // inward
                S_DOWN: begin
                    if (high == 6'd0) begin
                        step <= S_EDGE;
                    end else begin
                        probe  <= lowered;
                        mode   <= MODE_DOWN;
                        pt_req <= 1'b1;
                        step   <= S_WAIT;
                    end
                end

                S_BISECT: begin
                    if (high - low > 6'd1) begin
                        probe  <= middle;
                        mode   <= MODE_BISECT;
                        pt_req <= 1'b1;
                        step   <= S_WAIT;
                    end else begin
                        step <= S_EDGE;
                    end
                end

                S_EDGE: begin
                    case (arm)
                        ARM_RIGHT: edge_right <= high[4:0];
                        ARM_LEFT:  edge_left  <= high[4:0];
                        ARM_UP:    edge_up    <= high[4:0];
                        default:   edge_down  <= high[4:0];
                    endcase
                    if (arm == ARM_LEFT)
                        step <= S_RECENTRE;
                    else if (arm == ARM_DOWN)
                        step <= S_SCORE;
                    else begin
                        arm  <= arm + 2'd1;
                        step <= S_ARM;
                    end
                end

                S_RECENTRE: begin
                    centre_closed <= (edge_right == 5'd0) || (edge_left == 5'd0);
                    pc            <= pc + 8'(shift);
                    edge_right    <= edge_right - 5'(shift);
                    edge_left     <= edge_left + 5'(shift);
                    arm           <= ARM_UP;
                    step          <= S_ARM;
                end

                S_SCORE: begin
                    score <= any_zero ? '0 : score_sum;
                    step <= S_DONE;
                end

                S_DONE: begin
                    cross_done <= 1'b1;
                    step       <= S_IDLE;
                end

                // map points
                S_SCAN: begin
                    if (pt_ack) begin
                        map_we   <= 1'b1;
                        map_addr <= point;
                        map_data <= errors;
                        if (point == 8'd255) begin
                            scanning  <= 1'b0;
                            scan_done <= 1'b1;
                            step      <= S_IDLE;
                        end else begin
                            point  <= point + 8'd1;
                            pt_req <= 1'b1;
                        end
                    end
                end

                default: step <= S_IDLE;
            endcase

            if (cancel) begin
                step     <= S_IDLE;
                scanning <= 1'b0;
                pt_req   <= 1'b0;
            end
        end
    end

endmodule
