// ============================================================================
// cal_sar_reset_tb.sv : reset test of the calibration logic
// ============================================================================
`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam realtime PERIOD      = 62.5;
    localparam int      PHASES      = 8;
    localparam int      STARTS      = PHASES + 1;
    localparam int      OUTPUTS     = 14;
    localparam realtime FALL_AT     = 250.0;
    localparam int      LOW_PERIODS = 3;
    localparam int      RUN_PERIODS = 20;

    logic clk = 1'b0;

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Starts
    // ------------------------------------------------------------------------
    // Starts 0 to 7 power up with enable high, so every flop is unknown, and
    // take enable low at eight phases of the clock. Start 8 is the ngspice
    // wrapper with enable low from power-up, as the chip must have it.
    logic            enable [STARTS];
    logic [OUTPUTS-1:0] outputs [STARTS];
    realtime         fall_time [STARTS];

    genvar start;
    generate
        for (start = 0; start < PHASES; start++) begin : phase
            logic       cmp_clk_en, rf_mute, half_step, ready;
            logic [4:0] trim_i, trim_q;

            cal_sar logic_core (
                .clk        (clk),
                .enable     (enable[start]),
                .cmp_i      (1'b1),
                .cmp_q      (1'b0),
                .cmp_clk_en (cmp_clk_en),
                .rf_mute    (rf_mute),
                .half_step  (half_step),
                .trim_i     (trim_i),
                .trim_q     (trim_q),
                .ready      (ready)
            );

            assign outputs[start] = {cmp_clk_en, rf_mute, half_step, trim_i, trim_q, ready};

            initial begin
                enable[start]    = 1'b1;
                fall_time[start] = FALL_AT + start * PERIOD / PHASES;
                #(fall_time[start]) enable[start] = 1'b0;
                #(LOW_PERIODS * PERIOD) enable[start] = 1'b1;
            end
        end
    endgenerate

    logic       wrapper_cmp_clk_en, wrapper_rf_mute, wrapper_half_step, wrapper_ready;
    logic [4:0] wrapper_trim_i, wrapper_trim_q;

    cal_sar_cosim wrapper (
        .clk        (clk),
        .enable     (enable[PHASES]),
        .cmp_i      (1'b0),
        .cmp_q      (1'b1),
        .cmp_clk_en (wrapper_cmp_clk_en),
        .rf_mute    (wrapper_rf_mute),
        .half_step  (wrapper_half_step),
        .trim_i     (wrapper_trim_i),
        .trim_q     (wrapper_trim_q),
        .ready      (wrapper_ready)
    );

    assign outputs[PHASES] = {wrapper_cmp_clk_en, wrapper_rf_mute, wrapper_half_step,
                              wrapper_trim_i, wrapper_trim_q, wrapper_ready};

    initial begin
        fall_time[PHASES] = 0.0;
        enable[PHASES]    = 1'b0;
        #(FALL_AT + LOW_PERIODS * PERIOD) enable[PHASES] = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------
    // Every output bit is sampled half a nanosecond after enable falls and
    // after every clock edge; a bit counts once if it is ever unknown after
    // the fall.
    logic [OUTPUTS-1:0] unknown_after  [STARTS];
    logic [OUTPUTS-1:0] unknown_before [STARTS];

    task automatic sample();
        for (int number = 0; number < STARTS; number++)
            for (int bit_number = 0; bit_number < OUTPUTS; bit_number++)
                if ((^outputs[number][bit_number]) === 1'bx) begin
                    if ($realtime > fall_time[number] + 0.4)
                        unknown_after[number][bit_number] = 1'b1;
                    else
                        unknown_before[number][bit_number] = 1'b1;
                end
    endtask

    initial begin
        for (int number = 0; number < STARTS; number++) begin
            unknown_after[number]  = '0;
            unknown_before[number] = '0;
        end
        #0.5 sample();
        forever @(clk) #0.5 sample();
    end

    for (start = 0; start < STARTS; start++) begin : after_fall
        initial #(FALL_AT + start * PERIOD / PHASES + 0.5) sample();
    end

    function automatic int count(input logic [OUTPUTS-1:0] flags);
        int found = 0;
        for (int bit_number = 0; bit_number < OUTPUTS; bit_number++)
            if (flags[bit_number] === 1'b1) found++;
        return found;
    endfunction

    // ------------------------------------------------------------------------
    // Report
    // ------------------------------------------------------------------------
    initial begin : report
        int total;
        total = 0;
        #(FALL_AT + (LOW_PERIODS + RUN_PERIODS + 1) * PERIOD);
        for (int number = 0; number < STARTS; number++) begin
            total += count(unknown_after[number]);
            if (number < PHASES)
                $display("reset start %0d, enable falls %6.3f ns after a falling edge: unknown outputs %0d of %0d (%0d unknown before the fall)",
                         number, fall_time[number] - $floor(fall_time[number] / PERIOD) * PERIOD,
                         count(unknown_after[number]), OUTPUTS, count(unknown_before[number]));
            else
                $display("reset start %0d, enable low from power-up through the ngspice wrapper: unknown outputs %0d of %0d",
                         number, count(unknown_after[number]), OUTPUTS);
        end
        $display("cal_sar_reset_tb summary: starts %0d, unknown outputs %0d", STARTS, total);
        $finish;
    end

endmodule
