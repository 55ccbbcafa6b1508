// Start-up, band search, acquisition and relock sequence.
`timescale 1ns / 1ps

module sequencer (
    input  logic        ref_clk,
    input  logic        ref_rst_n,

    input  logic        enable,
    input  logic        out_en,
    input  logic [19:0] ratio,          // committed {n_int, n_frac}
    input  logic        commit,

    output logic        search_start,
    input  logic        search_done,
    input  logic        search_fail,

    input  logic        locked,         // from lock_detect
    input  logic        loss,
    output logic        lock_run,
    output logic        blank,

    input  logic        loss_toggle,    // from ref_monitor, already in ref_clk
    input  logic        ref_lost,       // already in ref_clk
    output logic        armed,
    output logic        acknowledge,

    output logic        bias_en,
    output logic        preset,
    output logic        pfd_rst,
    output logic        pump_en,
    output logic        gate,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail
);

    localparam logic [10:0] BIAS_CYCLES = 11'd256;      // 2.56 us, the bias starts within 2 us
    localparam logic [10:0] PRESET_CYCLES = 11'd288;    // 2.88 us, the preset settles within 2.7 us
    localparam logic [10:0] ACQUIRE_CYCLES = 11'd1500;  // 15 us

    localparam logic [2:0] IDLE = 3'd0, BIAS = 3'd1, PRESET = 3'd2, SEARCH = 3'd3;
    localparam logic [2:0] ACQUIRE = 3'd4, LOCKED = 3'd5, RELOCK = 3'd6, FAIL = 3'd7;

    logic [2:0]  state, next;
    logic [10:0] timer;
    logic [19:0] searched;          // ratio of the last band search
    logic [19:0] difference;
    logic        far;               // the committed ratio is over 1.1% from searched
    logic        commit_1, commit_2;
    logic        loss_event;
    logic        timer_reset;
    logic        closed_next;       // the loop is closed in the next state

    // RATIO CHECK
    // |ratio - searched| * 1000 > searched * 11 in shifts and adds, over two cycles. Commits
    // are rare, so the decision can wait for it. A difference of 0.25 or more is over 2% of
    // any ratio, so only its low 14 bits go through the product.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            difference <= '0;
            far        <= 1'b0;
            commit_1   <= 1'b0;
            commit_2   <= 1'b0;
        end else begin
            difference <= ratio >= searched ? ratio - searched : searched - ratio;
            far        <= difference[19:14] != '0
                          || (24'(difference[13:0]) << 10) - (24'(difference[13:0]) << 4) - (24'(difference[13:0]) << 3)
                             > (24'(searched) << 3) + (24'(searched) << 1) + 24'(searched);
            commit_1   <= commit;
            commit_2   <= commit_1;
        end
    end

    assign loss_event = (loss_toggle != acknowledge);

    // NEXT STATE
    always_comb begin
        next        = state;
        timer_reset = 1'b0;
        case (state)
            IDLE:
                if (enable) begin
                    next        = BIAS;
                    timer_reset = 1'b1;
                end
            BIAS:
                if (timer == BIAS_CYCLES - 1'b1) begin
                    next        = PRESET;
                    timer_reset = 1'b1;
                end
            PRESET:
                if (timer == PRESET_CYCLES - 1'b1)
                    next = SEARCH;
            SEARCH:
                if (search_done) begin
                    next        = ACQUIRE;
                    timer_reset = 1'b1;
                    if (search_fail)
                        next = FAIL;
                end
            ACQUIRE:
                if (commit_2 && far) begin
                    next        = PRESET;
                    timer_reset = 1'b1;
                end else if (locked) begin
                    next = LOCKED;
                end else if (timer == ACQUIRE_CYCLES - 1'b1) begin
                    next        = PRESET;
                    timer_reset = 1'b1;
                end
            LOCKED:
                if (loss_event) begin
                    next        = RELOCK;
                    timer_reset = 1'b1;
                end else if ((commit_2 && far) || loss) begin
                    next        = PRESET;
                    timer_reset = 1'b1;
                end
            // lock_detect still shows the old lock for a cycle after RELOCK is entered,
            // so only a lock found during this run counts.
            RELOCK:
                if (loss_event) begin
                    next        = RELOCK;
                    timer_reset = 1'b1;
                end else if (commit_2 && far) begin
                    next        = PRESET;
                    timer_reset = 1'b1;
                end else if (locked && lock_run) begin
                    next = LOCKED;
                end else if (timer == ACQUIRE_CYCLES - 1'b1) begin
                    next        = PRESET;
                    timer_reset = 1'b1;
                end
            FAIL:
                if (commit) begin
                    next        = PRESET;
                    timer_reset = 1'b1;
                end
            default: next = IDLE;
        endcase
        if (!enable && state != IDLE)
            next = IDLE;
    end

    // STATE, TIMER AND SEARCHED RATIO
    // A commit during a search restarts it at the new ratio, and the modulator takes the
    // ratio within the first trial's settling time.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            searched     <= {4'd10, 16'd0};
            search_start <= 1'b0;
            acknowledge  <= 1'b0;
        end else begin
            state        <= next;
            timer        <= timer_reset ? '0 : timer + (timer != 11'h7ff);
            search_start <= 1'b0;
            if ((state == PRESET && next == SEARCH) || (state == SEARCH && next == SEARCH && commit)) begin
                search_start <= 1'b1;
                searched     <= ratio;
            end
            if (loss_event)
                acknowledge <= loss_toggle;
        end
    end

    assign closed_next = (next == ACQUIRE) || (next == LOCKED) || (next == RELOCK);

    // OUTPUTS
    // Every control leaves a flip-flop, so the analog blocks see no decoding glitch.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            bias_en  <= 1'b0;
            preset   <= 1'b1;
            pfd_rst  <= 1'b1;
            pump_en  <= 1'b0;
            gate     <= 1'b0;
            lock     <= 1'b0;
            lock_run <= 1'b0;
            armed    <= 1'b0;
            blank    <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            bias_en  <= (next != IDLE);
            preset   <= !closed_next;
            pfd_rst  <= !closed_next;
            pump_en  <= closed_next;
            gate     <= (next == LOCKED) && out_en;
            lock     <= (next == LOCKED);
            lock_run <= (next == ACQUIRE) || (next == LOCKED) || (next == RELOCK && state == RELOCK && !loss_event && !ref_lost);
            armed    <= (next == LOCKED) || (next == RELOCK);
            blank    <= commit;
            if (search_start) begin
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else if (state == SEARCH && search_done) begin
                cal_done <= !search_fail;
                cal_fail <= search_fail;
            end
        end
    end

endmodule
