// =============================================================================
// snarl_cal.sv  Frequency calibration of the Snarl oscillator
// =============================================================================

module snarl_cal #(
    parameter int unsigned TARGET      = 488,   // 4 MHz * 4 / 32.768 kHz = 488.3
    parameter int unsigned FAIL_MARGIN = 7,     // 1.5 % of TARGET
    parameter int unsigned LOW_STEP    = 11     // one step at code 1, in counts
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clk_osc,
    output logic [5:0] code,
    output logic       done,
    output logic       fail
);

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
    // Clock gate, off once done is set
    // -------------------------------------------------------------------------
    logic clk;

    // The kit's clock-gating cell, so that synthesis keeps a cell the flow
    // can time and every simulation runs the kit's own model of it.
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk_ref),
        .GATE (!done),
        .GCLK (clk)
    );

    // -------------------------------------------------------------------------
    // clk_osc synchroniser and rising-edge detect
    // -------------------------------------------------------------------------
    logic [2:0] osc_sync;
    logic       osc_edge;

    // The synchroniser resets high, so that a clock pulse already high at
    // reset release is not taken for a rising edge. A false first edge would
    // start the first window late and shorten its count by up to the pulse.
    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n) osc_sync <= 3'b111;
        else              osc_sync <= {osc_sync[1:0], clk_osc};

    assign osc_edge = osc_sync[1] & ~osc_sync[2];

    // -------------------------------------------------------------------------
    // Search state
    // -------------------------------------------------------------------------
    logic [2:0]  edges;        // edges seen in this step, 0 = settling
    logic [9:0]  count;        // reference cycles over four periods
    logic [10:0] idle;         // reference cycles since the last edge
    logic [2:0]  bit_index;
    logic [5:0]  kept;         // bits kept so far
    logic        have_kept, have_dropped;
    logic [9:0]  kept_count, dropped_count;

    logic [5:0]  trial;
    logic        keep;
    logic        last_bit;
    logic        stalled;
    logic [5:0]  kept_code;
    logic [9:0]  keep_count, drop_count;
    logic        any_kept, any_dropped;
    logic [10:0] above, below;
    logic [5:0]  final_code;
    logic        final_fail;

    assign trial    = kept | (6'd1 << bit_index);
    assign keep     = (count <= 10'(TARGET));
    assign last_bit = (bit_index == 3'd0);
    assign stalled  = (idle == 11'h7ff);

    // Outcome of the trial being decided, merged with the earlier ones.
    assign kept_code   = keep ? trial : kept;
    assign any_kept    = have_kept | keep;
    assign any_dropped = have_dropped | ~keep;
    assign keep_count  = keep ? count : kept_count;
    assign drop_count  = keep ? dropped_count : count;

    // The last kept trial is kept_code and the last dropped one is kept_code + 1,
    // so the nearer of the two needs no further measurement.
    assign below = 11'(TARGET) - 11'(keep_count);
    assign above = 11'(drop_count) - 11'(TARGET);

    // When every trial is dropped, code 0 is never measured. Its count is taken
    // as one step below that of code 1, because a window at code 0 would push
    // done past 40 periods of a part this slow.
    always_comb begin
        final_code = kept_code;
        final_fail = 1'b0;
        if (any_kept && any_dropped) begin
            if (above < below) final_code = kept_code + 6'd1;
        end else if (!any_dropped) begin
            final_fail = (below > 11'(FAIL_MARGIN));
        end else begin
            if (2 * above < 11'(LOW_STEP)) final_code = 6'd1;
            final_fail = (above > 11'(FAIL_MARGIN + LOW_STEP));
        end
    end

    always_ff @(posedge clk or negedge rst_local_n)
        if (!rst_local_n) begin
            edges         <= 3'd0;
            count         <= 10'd0;
            idle          <= 11'd0;
            bit_index     <= 3'd5;
            kept          <= 6'd0;
            have_kept     <= 1'b0;
            have_dropped  <= 1'b0;
            kept_count    <= 10'd0;
            dropped_count <= 10'd0;
            code          <= 6'd32;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else if (stalled) begin
            done <= 1'b1;
            fail <= 1'b1;
        end else begin
            idle <= osc_edge ? 11'd0 : idle + 11'd1;

            // saturating count over the window
            if (edges != 3'd0 && count != 10'h3ff)
                count <= count + 10'd1;

            if (osc_edge) begin
                if (edges == 3'd0) begin
                    // The detecting cycle is the window's first, so the
                    // count at the closing edge is the cycles between them.
                    edges <= 3'd1;
                    count <= 10'd1;
                end else if (edges != 3'd4) begin
                    edges <= edges + 3'd1;
                end else begin
                    // fourth edge of the window: decide and apply at once
                    edges <= 3'd0;
                    kept  <= kept_code;
                    if (keep) begin
                        have_kept  <= 1'b1;
                        kept_count <= count;
                    end else begin
                        have_dropped  <= 1'b1;
                        dropped_count <= count;
                    end

                    if (last_bit) begin
                        code <= final_code;
                        fail <= final_fail;
                        done <= 1'b1;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        code      <= kept_code | (6'd1 << (bit_index - 3'd1));
                    end
                end
            end
        end

endmodule
