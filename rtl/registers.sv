// -----------------------------------------------------------------------------
// registers.sv  Host register map, code clamp and status
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module registers (
    input  logic        ck2,
    input  logic        rst_n,

    input  logic [8:0]  addr,
    input  logic        we,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    input  logic        tr_we,
    input  logic [10:0] tr_pg1r, tr_pg2r, tr_pg1f, tr_pg2f,
    input  logic [7:0]  tr_phase,
    input  logic [5:0]  tr_thr,
    input  logic [6:0]  tr_trim,

    input  logic [3:0]  state,
    input  logic [3:0]  cause,
    input  logic        trained,
    input  logic        map_valid,
    input  logic [7:0]  score,
    input  logic [15:0] crosses,
    input  logic [15:0] points,
    input  logic [31:0] cycles,

    output logic [7:0]  map_addr,
    input  logic [8:0]  map_data,

    output logic [10:0] pg1r, pg2r, pg1f, pg2f,
    output logic [7:0]  phase,
    output logic [5:0]  thr,
    output logic [6:0]  trim,
    output logic [1:0]  pattern,
    output logic        scan_req,
    output logic        retrain_req,
    output logic        hsum_flag,
    output logic        phase_written
);

    // -------------------------------------------------------------------------
    // Addresses and reset values
    // -------------------------------------------------------------------------
    localparam logic [8:0]  ADDR_CONTROL   = 9'h000;
    localparam logic [8:0]  ADDR_STATUS    = 9'h001;
    localparam logic [8:0]  ADDR_PG1R      = 9'h002;
    localparam logic [8:0]  ADDR_PG2R      = 9'h003;
    localparam logic [8:0]  ADDR_PG1F      = 9'h004;
    localparam logic [8:0]  ADDR_PG2F      = 9'h005;
    localparam logic [8:0]  ADDR_THRESHOLD = 9'h006;
    localparam logic [8:0]  ADDR_TRIM      = 9'h007;
    localparam logic [8:0]  ADDR_PHASE     = 9'h008;
    localparam logic [8:0]  ADDR_SCORE     = 9'h009;
    localparam logic [8:0]  ADDR_CROSSES   = 9'h00A;
    localparam logic [8:0]  ADDR_POINTS    = 9'h00B;
    localparam logic [8:0]  ADDR_TIME_LO   = 9'h00C;
    localparam logic [8:0]  ADDR_TIME_HI   = 9'h00D;

    localparam logic [10:0] RESET_PG1      = {3'd0, 2'd0, 2'd2, 4'd6};
    localparam logic [10:0] RESET_PG2      = {3'd3, 2'd0, 2'd2, 4'd4};
    localparam logic [5:0]  RESET_THR      = 6'd32;
    localparam logic [6:0]  RESET_TRIM     = 7'd64;
    localparam logic [7:0]  RESET_PHASE    = 8'd0;
    localparam logic [4:0]  HSUM_MAX       = 5'd15;

    // -------------------------------------------------------------------------
    // Code helpers
    // -------------------------------------------------------------------------
    // code = {offset[2:0], tap_a[1:0], tap_b[1:0], height[3:0]}
    // PG1 has no offset or tap A
    function automatic logic [10:0] pg1_code(input logic [10:0] code);
        return code & 11'h03F;
    endfunction

    function automatic logic over_sum(input logic [3:0] height, input logic [3:0] partner);
        return ({1'b0, height} + {1'b0, partner}) > HSUM_MAX;
    endfunction

    // the written pulse's height becomes 15 minus its partner's
    function automatic logic [10:0] clamp(input logic [10:0] code, input logic [3:0] partner);
        return over_sum(code[3:0], partner) ? {code[10:4], 4'd15 - partner} : code;
    endfunction

    // -------------------------------------------------------------------------
    // Host write, once on the rising edge of we
    // -------------------------------------------------------------------------
    // we is launched on CKW and stays high for four CK2 cycles. Back-to-back
    // writes need we low for one CKW period between them.
    logic we_seen;
    logic write;

    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n)
            we_seen <= 1'b0;
        else
            we_seen <= we;
    end

    assign write = we && !we_seen;

    logic host_control, host_pg1r, host_pg2r, host_pg1f, host_pg2f;
    logic host_threshold, host_trim, host_phase;

    assign host_control   = write && (addr == ADDR_CONTROL);
    assign host_pg1r      = write && (addr == ADDR_PG1R);
    assign host_pg2r      = write && (addr == ADDR_PG2R);
    assign host_pg1f      = write && (addr == ADDR_PG1F);
    assign host_pg2f      = write && (addr == ADDR_PG2F);
    assign host_threshold = write && (addr == ADDR_THRESHOLD);
    assign host_trim      = write && (addr == ADDR_TRIM);
    assign host_phase     = write && (addr == ADDR_PHASE);

    // -------------------------------------------------------------------------
    // Clamped codes
    // -------------------------------------------------------------------------
    // A trainer write and a host write at the same edge: the trainer's wins
    // and the host's code write is lost. The trainer writes only in TRAIN and
    // RETRAIN, where the host has no reason to write codes.
    logic [10:0] host_code;
    logic [10:0] trainer_pg2r, trainer_pg2f;
    logic        host_clamped, trainer_clamped;

    assign host_code       = wdata[10:0];
    assign trainer_pg2r    = clamp(tr_pg2r, tr_pg1r[3:0]);
    assign trainer_pg2f    = clamp(tr_pg2f, tr_pg1f[3:0]);
    assign trainer_clamped = tr_we && (over_sum(tr_pg2r[3:0], tr_pg1r[3:0])
                                    || over_sum(tr_pg2f[3:0], tr_pg1f[3:0]));

    assign host_clamped = (host_pg1r && over_sum(host_code[3:0], pg2r[3:0]))
                       || (host_pg2r && over_sum(host_code[3:0], pg1r[3:0]))
                       || (host_pg1f && over_sum(host_code[3:0], pg2f[3:0]))
                       || (host_pg2f && over_sum(host_code[3:0], pg1f[3:0]));

    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            pg1r  <= RESET_PG1;
            pg2r  <= RESET_PG2;
            pg1f  <= RESET_PG1;
            pg2f  <= RESET_PG2;
            phase <= RESET_PHASE;
            thr   <= RESET_THR;
            trim  <= RESET_TRIM;
        end else if (tr_we) begin
            pg1r  <= pg1_code(tr_pg1r);
            pg2r  <= trainer_pg2r;
            pg1f  <= pg1_code(tr_pg1f);
            pg2f  <= trainer_pg2f;
            phase <= tr_phase;
            thr   <= tr_thr;
            trim  <= tr_trim;
        end else begin
            if (host_pg1r)      pg1r  <= pg1_code(clamp(host_code, pg2r[3:0]));
            if (host_pg2r)      pg2r  <= clamp(host_code, pg1r[3:0]);
            if (host_pg1f)      pg1f  <= pg1_code(clamp(host_code, pg2f[3:0]));
            if (host_pg2f)      pg2f  <= clamp(host_code, pg1f[3:0]);
            if (host_threshold) thr   <= wdata[5:0];
            if (host_trim)      trim  <= wdata[6:0];
            if (host_phase)     phase <= wdata[7:0];
        end
    end

    // -------------------------------------------------------------------------
    // Control, requests and the HSUM flag
    // -------------------------------------------------------------------------
    // A clamp and a clear at the same edge leave the flag set.
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            pattern       <= 2'd0;
            scan_req      <= 1'b0;
            retrain_req   <= 1'b0;
            hsum_flag     <= 1'b0;
            phase_written <= 1'b0;
        end else begin
            scan_req      <= host_control && wdata[0];
            retrain_req   <= host_control && wdata[1];
            phase_written <= host_phase && !tr_we;
            if (host_control)
                pattern <= wdata[3:2];
            if ((host_clamped && !tr_we) || trainer_clamped)
                hsum_flag <= 1'b1;
            else if (host_control && wdata[8])
                hsum_flag <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Read data
    // -------------------------------------------------------------------------
    assign map_addr = addr[7:0];

    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else if (addr[8])
            rdata <= {7'd0, map_data};
        else begin
            case (addr)
                ADDR_CONTROL:   rdata <= {12'd0, pattern, 2'd0};
                ADDR_STATUS:    rdata <= {5'd0, map_valid, trained, hsum_flag, cause, state};
                ADDR_PG1R:      rdata <= {5'd0, pg1r};
                ADDR_PG2R:      rdata <= {5'd0, pg2r};
                ADDR_PG1F:      rdata <= {5'd0, pg1f};
                ADDR_PG2F:      rdata <= {5'd0, pg2f};
                ADDR_THRESHOLD: rdata <= {10'd0, thr};
                ADDR_TRIM:      rdata <= {9'd0, trim};
                ADDR_PHASE:     rdata <= {8'd0, phase};
                ADDR_SCORE:     rdata <= {8'd0, score};
                ADDR_CROSSES:   rdata <= crosses;
                ADDR_POINTS:    rdata <= points;
                ADDR_TIME_LO:   rdata <= cycles[15:0];
                ADDR_TIME_HI:   rdata <= cycles[31:16];
                default:        rdata <= '0;
            endcase
        end
    end

    // no register holds wdata[15:11]
    logic unused_wdata;
    assign unused_wdata = ^{wdata[15:11]};

endmodule
