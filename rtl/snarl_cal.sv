// =============================================================================
// snarl_cal.sv  Frequency and TC calibration of the Snarl oscillator
// =============================================================================

module snarl_cal #(
    parameter int unsigned TARGET      = 488,   // 4 MHz * 4 / 32.768 kHz = 488.3
    parameter int unsigned FAIL_MARGIN = 6,     // 1.23 % of TARGET, which a count's quantization takes to 1.5 %
    parameter int unsigned LOW_STEP    = 11,    // one step at code 1, in counts
    parameter int unsigned TC_SCALE    = 922    // 1 / (70 * 15.497e-6), period TC of one TC step at code 28 (dac bench, tt)
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clk_osc,
    input  logic [3:0] tc_in,
    input  logic [7:0] temp,
    input  logic       tc_sample,
    output logic [5:0] code,
    output logic       done,
    output logic       fail,
    output logic [3:0] tc,
    output logic       tc_done,
    output logic       tc_fail,
    output logic       hold
);

    localparam int unsigned SPAN_MIN   = 30;                              // C between readings
    localparam int signed   SUM_LOW    = 20;                              // twice the lowest midpoint
    localparam int signed   SUM_HIGH   = 80;                              // twice the highest midpoint
    localparam int unsigned SCALE_BITS = $clog2(105 * TC_SCALE + 1);      // (42 + 63) * TC_SCALE

    localparam logic [2:0] TC_IDLE   = 3'd0;
    localparam logic [2:0] TC_COUNT  = 3'd1;
    localparam logic [2:0] TC_SHIFT  = 3'd2;
    localparam logic [2:0] TC_REDUCE = 3'd3;
    localparam logic [2:0] TC_DIVIDE = 3'd4;
    localparam logic [2:0] TC_APPLY  = 3'd5;

    // -------------------------------------------------------------------------
    // Reset synchroniser, free-running clock
    // -------------------------------------------------------------------------
    logic [1:0] rst_sync;
    logic       rst_local_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_local_n = rst_sync[1];

    // -------------------------------------------------------------------------
    // tc_sample synchroniser and request, free-running clock
    // -------------------------------------------------------------------------
    logic [2:0] sample_sync;
    logic       sample_edge;
    logic       tc_request;
    logic [2:0] tc_state;
    logic       tc_idle;
    logic       accept;

    always_ff @(posedge clk_ref or negedge rst_local_n)
        if (!rst_local_n) sample_sync <= 3'b000;
        else              sample_sync <= {sample_sync[1:0], tc_sample};

    assign sample_edge = sample_sync[1] & ~sample_sync[2];
    assign tc_idle     = (tc_state == TC_IDLE);

    // A sample is taken only after a frequency calibration that passed and
    // before the TC search has ended, so samples after tc_done wait for rst_n.
    assign accept = sample_edge & done & ~fail & ~tc_done & tc_idle & ~tc_request;

    always_ff @(posedge clk_ref or negedge rst_local_n)
        if (!rst_local_n)               tc_request <= 1'b0;
        else if (accept)                tc_request <= 1'b1;
        else if (!tc_idle || tc_done)   tc_request <= 1'b0;

    // -------------------------------------------------------------------------
    // Clock gate, open for the search and for TC work
    // -------------------------------------------------------------------------
    logic clk;

    // The kit's clock-gating cell, so that synthesis keeps a cell the flow
    // can time and every simulation runs the kit's own model of it.
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk_ref),
        .GATE (!done || tc_request || !tc_idle),
        .GCLK (clk)
    );

    // -------------------------------------------------------------------------
    // clk_osc synchroniser and rising-edge detect
    // -------------------------------------------------------------------------
    logic [2:0] osc_sync;
    logic       osc_edge;
    logic       tc_start;

    assign tc_start = tc_idle & tc_request & ~tc_done;

    // The synchroniser resets high, so that a clock pulse already high at
    // reset release is not taken for a rising edge. A false first edge would
    // start the first window late and shorten its count by up to the pulse.
    // It is set high again when TC work opens the gate, because it holds
    // whatever it saw when the gate closed.
    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n)  osc_sync <= 3'b111;
        else if (tc_start) osc_sync <= 3'b111;
        else               osc_sync <= {osc_sync[1:0], clk_osc};

    assign osc_edge = osc_sync[1] & ~osc_sync[2];

    // -------------------------------------------------------------------------
    // Stall timer
    // -------------------------------------------------------------------------
    logic [10:0] idle;         // reference cycles since the last edge
    logic        stalled;

    assign stalled = (idle == 11'h7ff);

    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n)              idle <= 11'd0;
        else if (osc_edge || tc_start) idle <= 11'd0;
        else if (!stalled)             idle <= idle + 11'd1;

    // -------------------------------------------------------------------------
    // Count window, shared by the search and the TC readings
    // -------------------------------------------------------------------------
    // The search counts over four periods and a TC reading over 256. The two
    // never run at once, since TC work waits for done and ends in a restart.
    // The search's count saturates at 10 bits, the width of its stored counts.
    logic        counting;     // window open since its first edge
    logic [7:0]  periods;      // edges since the first, then the division's step
    logic [15:0] count;        // reference cycles in the window, then |N_b - N_a|
    logic        count_full;
    logic        window_run;
    logic        window_end;

    assign count_full = (count[9:0] == 10'h3ff) & (~done | (count[15:10] == 6'h3f));
    assign window_run = ~stalled & (~done | (tc_state == TC_COUNT));
    assign window_end = window_run & osc_edge & counting & (periods == (done ? 8'd255 : 8'd3));

    // -------------------------------------------------------------------------
    // Search state
    // -------------------------------------------------------------------------
    // The code holds the bits kept so far and the trial bit, so the kept bits
    // and whether any trial was kept or dropped follow from it.
    localparam int unsigned KEPT_BITS = $clog2(TARGET + 1);

    logic [2:0]           bit_index;
    logic [KEPT_BITS-1:0] kept_count;     // last kept count, T_a and then |T_b - T_a| in TC work
    logic [15:0]          first_count;    // last dropped count, N_a in TC work
    logic [9:0]           dropped_count;

    logic [5:0]           decided;        // bits above the trial bit
    logic                 have_kept, have_dropped;
    logic                 keep;
    logic                 last_bit;
    logic [5:0]           kept_code;
    logic [9:0]           keep_count, drop_count;
    logic                 any_kept, any_dropped;
    logic [5:0]           final_code;
    logic                 final_fail;
    logic                 search_end;
    logic                 restart;

    assign dropped_count = first_count[9:0];

    assign decided      = 6'h3e << bit_index;
    assign have_kept    = |(code & decided);
    assign have_dropped = |(~code & decided);

    assign keep     = (count[9:0] <= 10'(TARGET));
    assign last_bit = (bit_index == 3'd0);

    // Outcome of the trial being decided, merged with the earlier ones.
    assign kept_code   = keep ? code : code & ~(6'd1 << bit_index);
    assign any_kept    = have_kept | keep;
    assign any_dropped = have_dropped | ~keep;
    assign keep_count  = keep ? count[9:0] : 10'(kept_count);
    assign drop_count  = keep ? dropped_count : count[9:0];

    // The last kept trial is kept_code and the last dropped one is kept_code + 1,
    // so the nearer of the two needs no further measurement. Each comparison
    // is taken on the counts, with TARGET moved to the other side.
    //
    // When every trial is dropped, code 0 is never measured. Its count is taken
    // as one step below that of code 1, because a window at code 0 would push
    // done past 40 periods of a part this slow.
    always_comb begin
        final_code = kept_code;
        final_fail = 1'b0;
        if (any_kept && any_dropped) begin
            if (11'(drop_count) + 11'(keep_count) < 11'(2 * TARGET)) final_code = kept_code + 6'd1;
        end else if (!any_dropped) begin
            final_fail = (keep_count < 10'(TARGET - FAIL_MARGIN));
        end else begin
            if (2 * drop_count < 11'(2 * TARGET + LOW_STEP)) final_code = 6'd1;
            final_fail = (drop_count > 10'(TARGET + FAIL_MARGIN + LOW_STEP));
        end
    end

    assign search_end = ~done & (stalled | (window_end & last_bit));

    // -------------------------------------------------------------------------
    // TC code, loaded from tc_in in reset
    // -------------------------------------------------------------------------
    // Until the first clock after reset release the output is tc_in itself,
    // so that a part held in reset without clk_ref drives a known code.
    logic [3:0] tc_code;
    logic       tc_loaded;
    logic [5:0] new_tc;
    logic [3:0] applied_tc;

    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n) tc_loaded <= 1'b0;
        else              tc_loaded <= 1'b1;

    always_ff @(posedge clk)
        if (!tc_loaded)   tc_code <= tc_in;
        else if (restart) tc_code <= applied_tc;

    assign tc = tc_loaded ? tc_code : tc_in;

    // -------------------------------------------------------------------------
    // TC readings and correction
    // -------------------------------------------------------------------------
    logic                  have_first;
    logic                  lower;         // the code rises instead of falling
    logic [17:0]           remainder;
    logic [12:0]           quotient;
    logic                  overflow;
    logic                  tc_applied;

    logic [7:0]            temp_held;     // T_a, then |T_b - T_a|
    logic [4:0]            step;          // bit of the scale, most significant first
    logic signed [8:0]     temp_diff, temp_sum;
    logic [8:0]            span;
    logic [16:0]           count_diff;
    logic [SCALE_BITS:0]   scale;
    logic [18:0]           reduced;
    logic [17:0]           shifted;
    logic [9:0]            divided;
    logic [4:0]            delta;
    logic                  refused;
    logic                  tc_in_range;
    logic                  beyond_span;

    assign temp_held = 8'(kept_count);
    assign step      = 5'(SCALE_BITS) - periods[4:0];

    assign temp_diff = $signed({temp[7], temp}) - $signed({temp_held[7], temp_held});
    assign temp_sum  = $signed({temp[7], temp}) + $signed({temp_held[7], temp_held});
    assign span      = temp_diff[8] ? 9'(-temp_diff) : 9'(temp_diff);
    assign refused   = (span < 9'(SPAN_MIN)) | (temp_sum < 9'(SUM_LOW)) | (temp_sum > 9'(SUM_HIGH));

    assign count_diff = {1'b0, count} - {1'b0, first_count};

    // Twice the scale, because the division yields floor(2 |delta|) for the
    // rounding. The period TC of one TC step falls as (42 + code) / 70 rises.
    assign scale = {SCALE_BITS'((7'd42 + 7'(code)) * TC_SCALE), 1'b0};

    // |delta| = |N_b - N_a| * scale / (N_a * span) takes two divisions, first
    // by N_a as the product is formed, then by the span. The quotient of
    // the first is floored, which leaves the second's exact.
    assign reduced = {1'b0, remainder} - {3'b000, first_count};
    assign shifted = {remainder[16:0], quotient[12]};
    assign divided = {1'b0, shifted[8:0]} - {2'b00, temp_held};

    assign delta       = 5'((6'(quotient[4:0]) + 6'd1) >> 1);
    assign new_tc      = lower ? 6'(tc_code) + 6'(delta) : 6'(tc_code) - 6'(delta);
    assign tc_in_range = (new_tc <= 6'd15);

    // A correction beyond the span is held at its end and flagged, because
    // the end code leaves the part nearer zero TC than the code it had. A
    // quotient past 13 bits is beyond the span too.
    assign beyond_span = overflow | (quotient[12:5] != 8'd0) | ~tc_in_range;
    assign applied_tc  = beyond_span ? (lower ? 4'd15 : 4'd0) : new_tc[3:0];

    assign restart = (tc_state == TC_APPLY) & osc_edge & ~stalled;

    // -------------------------------------------------------------------------
    // Search and TC control
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n) begin
            counting   <= 1'b0;
            bit_index  <= 3'd5;
            code       <= 6'd32;
            done       <= 1'b0;
            fail       <= 1'b0;
            tc_state   <= TC_IDLE;
            have_first <= 1'b0;
            tc_applied <= 1'b0;
            tc_done    <= 1'b0;
            tc_fail    <= 1'b0;
        end else begin
            // window open from its first edge to its last
            if (window_run && osc_edge)
                counting <= ~counting | ~window_end;

            // search step, decided and applied at the window's last edge
            if (restart) begin
                bit_index <= 3'd5;
                code      <= 6'd32;
                done      <= 1'b0;
            end else if (stalled && !done) begin
                done <= 1'b1;
                fail <= 1'b1;
            end else if (window_end && !done) begin
                if (last_bit) begin
                    code <= final_code;
                    fail <= final_fail;
                    done <= 1'b1;
                end else begin
                    bit_index <= bit_index - 3'd1;
                    code      <= kept_code | (6'd1 << (bit_index - 3'd1));
                end
            end

            if (tc_applied && search_end)
                tc_done <= 1'b1;

            case (tc_state)
                TC_IDLE:
                    if (tc_start) begin
                        counting <= 1'b0;
                        if (have_first && refused) begin
                            tc_done <= 1'b1;
                            tc_fail <= 1'b1;
                        end else begin
                            tc_state <= TC_COUNT;
                        end
                    end

                // 256 periods from the first edge; a count that reaches the
                // top of the counter is taken as saturated
                TC_COUNT:
                    if (stalled) begin
                        tc_state <= TC_IDLE;
                        tc_done  <= 1'b1;
                        tc_fail  <= 1'b1;
                    end else if (window_end) begin
                        if (count_full) begin
                            tc_state <= TC_IDLE;
                            tc_done  <= 1'b1;
                            tc_fail  <= 1'b1;
                        end else if (!have_first) begin
                            tc_state   <= TC_IDLE;
                            have_first <= 1'b1;
                        end else begin
                            tc_state <= TC_SHIFT;
                        end
                    end

                TC_SHIFT:
                    tc_state <= TC_REDUCE;

                TC_REDUCE:
                    if (overflow)
                        tc_state <= TC_APPLY;
                    else if (reduced[18] && step == 5'd0)
                        tc_state <= TC_DIVIDE;
                    else if (reduced[18])
                        tc_state <= TC_SHIFT;

                TC_DIVIDE:
                    if (periods == 8'(SCALE_BITS + 13))
                        tc_state <= TC_APPLY;

                // The new code and code 32 take effect on an oscillator edge,
                // so that the search's first window follows a whole settling
                // period, as after each of its steps.
                TC_APPLY:
                    if (stalled) begin
                        tc_state <= TC_IDLE;
                        tc_done  <= 1'b1;
                        tc_fail  <= 1'b1;
                    end else if (osc_edge) begin
                        tc_state   <= TC_IDLE;
                        tc_applied <= 1'b1;
                        tc_fail    <= beyond_span;
                    end

                default:
                    tc_state <= TC_IDLE;
            endcase
        end

    // -------------------------------------------------------------------------
    // Amplifier mode
    // -------------------------------------------------------------------------
    // Hold is high in reset, so that a part held in reset or left without
    // clk_ref keeps the amplifier at its low current. The first window at
    // code 32 counts in hold, the mode the part has kept since power-up, so
    // it needs no settling period. Hold falls with the first code step and at
    // a restart, so every later window counts in calibration mode after its
    // settling period, and rises on the edge that sets done, because the
    // clock gate closes behind done.
    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n)             hold <= 1'b1;
        else if (restart)             hold <= 1'b0;
        else if (search_end)          hold <= 1'b1;
        else if (window_end && !done) hold <= 1'b0;

    // -------------------------------------------------------------------------
    // Counts, readings and division
    // -------------------------------------------------------------------------
    // These registers take no reset, because each is loaded before it is
    // read: the counts at a window's first edge, the readings at a sample,
    // the division's registers as it starts.
    always_ff @(posedge clk) begin
        // window count
        if (window_run) begin
            if (counting && !count_full)
                count <= count + 16'd1;

            // The detecting cycle is the window's first, so the count at
            // the closing edge is the cycles between them.
            if (osc_edge && !counting) begin
                count   <= 16'd1;
                periods <= 8'd0;
            end else if (osc_edge && !window_end) begin
                periods <= periods + 8'd1;
            end
        end

        if (window_end && !done) begin
            if (keep) kept_count  <= KEPT_BITS'(count);
            else      first_count <= count;
        end

        case (tc_state)
            TC_IDLE:
                if (tc_start && !have_first) begin
                    kept_count <= KEPT_BITS'(temp);
                end else if (tc_start) begin
                    kept_count <= KEPT_BITS'(span[7:0]);
                    lower      <= temp_diff[8];
                end

            TC_COUNT:
                if (window_end && !have_first) begin
                    first_count <= count;
                end else if (window_end) begin
                    count     <= count_diff[16] ? 16'(-count_diff) : count_diff[15:0];
                    lower     <= lower ^ count_diff[16];
                    periods   <= 8'd0;
                    remainder <= 18'd0;
                    quotient  <= 13'd0;
                    overflow  <= 1'b0;
                end

            // next bit of the scale, most significant first
            TC_SHIFT: begin
                remainder <= (remainder << 1) + (scale[step] ? 18'(count) : 18'd0);
                quotient  <= quotient << 1;
                overflow  <= overflow | quotient[12];
            end

            // A quotient past 13 bits gives |delta| of 16 or more.
            TC_REDUCE:
                if (!overflow && !reduced[18]) begin
                    remainder <= reduced[17:0];
                    quotient  <= quotient + 13'd1;
                    overflow  <= (quotient == 13'h1fff);
                end else if (!overflow) begin
                    periods <= periods + 8'd1;
                    if (step == 5'd0)
                        remainder <= 18'd0;
                end

            // long division of the quotient by the span, in place, while
            // the step runs on over thirteen more bits
            TC_DIVIDE: begin
                remainder <= divided[9] ? shifted : 18'(divided[8:0]);
                quotient  <= {quotient[11:0], ~divided[9]};
                periods   <= periods + 8'd1;
            end

            default: ;
        endcase
    end

endmodule
