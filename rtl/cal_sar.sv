// ============================================================================
// cal_sar.sv : IF offset calibration, two-branch SAR
// ============================================================================
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       enable,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic       cmp_clk_en,
    output logic       rf_mute,
    output logic       half_step,
    output logic [4:0] trim_i,
    output logic [4:0] trim_q,
    output logic       ready
);

    // Periods
    // WAIT_PERIODS lets the bias and the IF settle before the first strobe.
    // SETTLE_PERIODS runs from the mute's release to ready: the switches
    // inject charge when they open, and every bias current must be back
    // within 2% of final at ready. One period (four IF time constants)
    // pays for the held trials below within the 1 us.
    localparam int WAIT_PERIODS   = 3;
    localparam int SETTLE_PERIODS = 1;

    // Gray-coded states
    // Each step changes one bit, and bit 1 alone marks the end of the
    // search, so the outputs decoded from it cannot glitch.
    typedef enum logic [1:0] {
        WAIT   = 2'b00,
        SEARCH = 2'b01,
        SETTLE = 2'b11,
        DONE   = 2'b10
    } state_t;

    // Reset release
    // Enable low clears everything at once; its rise reaches the state
    // machine only after two falling edges, so a short low pulse always
    // restarts the whole sequence.
    logic       sync_first;
    logic       run;

    always_ff @(negedge clk or negedge enable) begin
        if (!enable) begin
            sync_first <= 1'b0;
            run        <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run        <= sync_first;
        end
    end

    // Sequencer
    // The comparators strobe on the rising edge; decisions are read and the
    // next trial code is applied on the falling edge. Half a period after a
    // trial code the comparator's input still lies a third of a step from
    // its settled value, even for bit 0's one step (main against the
    // settled bench at tt and ff_hot), so every trial after bit 4's is held
    // one period longer and the strobe in between is not read.
    state_t     state;
    logic [1:0] count;
    logic [2:0] bit_index;
    logic       hold;
    logic       ready_q;

    always_ff @(negedge clk or negedge enable) begin
        if (!enable) begin
            state     <= WAIT;
            count     <= '0;
            bit_index <= 3'd4;
            hold      <= 1'b0;
            trim_i    <= 5'b10000;
            trim_q    <= 5'b10000;
            ready_q   <= 1'b0;
        end else if (run) begin
            case (state)
                WAIT: begin
                    if (count == 2'(WAIT_PERIODS - 1)) begin
                        state <= SEARCH;
                        count <= '0;
                    end else begin
                        count <= count + 2'd1;
                    end
                end

                SEARCH: begin
                    if (hold) begin
                        hold <= 1'b0;
                    end else begin
                        // A 1 on a trim bit raises the positive IF side, so
                        // a positive decision clears the bit under trial.
                        if (cmp_i) trim_i[bit_index] <= 1'b0;
                        if (cmp_q) trim_q[bit_index] <= 1'b0;

                        if (bit_index == 3'd0) begin
                            state <= SETTLE;
                        end else begin
                            trim_i[bit_index - 3'd1] <= 1'b1;
                            trim_q[bit_index - 3'd1] <= 1'b1;
                            bit_index                <= bit_index - 3'd1;
                            hold                     <= 1'b1;
                        end
                    end
                end

                SETTLE: begin
                    if (count == 2'(SETTLE_PERIODS - 1)) begin
                        state   <= DONE;
                        ready_q <= 1'b1;
                    end else begin
                        count <= count + 2'd1;
                    end
                end

                default: state <= DONE;
            endcase
        end
    end

    // Outputs
    // The mute, the half step and the comparator clock end with the last
    // decision (state bit 1 rises); ready comes from its own flop.
    assign rf_mute    = enable && !state[1];
    assign half_step  = !state[1];
    assign cmp_clk_en = enable && !state[1];
    assign ready      = ready_q;

endmodule
