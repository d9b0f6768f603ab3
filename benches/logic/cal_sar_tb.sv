// ============================================================================
// cal_sar_tb.sv : self-checking testbench of the calibration logic
// ============================================================================
`timescale 1ns / 1ps

module cal_sar_tb;

    import frontend_pkg::*;

    // Sequence of the logic
    // Falling edges count from enable's last rise: ready rises on the
    // READY_EDGE-th, SETTLE_PERIODS after the mute's release.
    localparam realtime PERIOD         = 62.5;
    localparam int      DECISIONS      = 5;
    localparam int      READY_EDGE     = 15;
    localparam int      SETTLE_PERIODS = 1;
    localparam real     READY_LIMIT_NS = 1000.0;
    localparam real     RANGE_STEPS    = 15.5;

    // Each decision must read an input settled within a quarter step
    localparam real     SETTLE_SHARE   = 0.25;

    // ------------------------------------------------------------------------
    // Clock, logic and front end
    // ------------------------------------------------------------------------
    logic       clk    = 1'b0;
    logic       enable = 1'b1;
    logic       cmp_i, cmp_q;
    logic       cmp_clk_en, rf_mute, half_step, ready;
    logic [4:0] trim_i, trim_q;

    always #(PERIOD / 2) clk = !clk;

    cal_sar dut (
        .clk        (clk),
        .enable     (enable),
        .cmp_i      (cmp_i),
        .cmp_q      (cmp_q),
        .cmp_clk_en (cmp_clk_en),
        .rf_mute    (rf_mute),
        .half_step  (half_step),
        .trim_i     (trim_i),
        .trim_q     (trim_q),
        .ready      (ready)
    );

    frontend_branch #(
        .STEP_MV      (STEP_I_MV),
        .HALF_STEP_MV (HALF_STEP_I_MV),
        .TAU_NS       (SETTLE_TAU_NS),
        .NOISE_MV     (COMPARATOR_NOISE_MV)
    ) front_i (
        .clk       (clk),
        .clk_en    (cmp_clk_en),
        .half_step (half_step),
        .trim      (trim_i),
        .decision  (cmp_i)
    );

    frontend_branch #(
        .STEP_MV      (STEP_Q_MV),
        .HALF_STEP_MV (HALF_STEP_Q_MV),
        .TAU_NS       (SETTLE_TAU_NS),
        .NOISE_MV     (COMPARATOR_NOISE_MV)
    ) front_q (
        .clk       (clk),
        .clk_en    (cmp_clk_en),
        .half_step (half_step),
        .trim      (trim_q),
        .decision  (cmp_q)
    );

    // Fixed seeds for the comparators' noise and offsets
    integer offset_seed = 20261220;

    initial begin
        front_i.seed = 1009;
        front_q.seed = 2027;
    end

    // ------------------------------------------------------------------------
    // Observer
    // ------------------------------------------------------------------------
    // Records run from enable's last rise. A decision edge is a falling edge
    // at which, with the search running, the trim word changes or the half
    // step ends; its decision is the strobe half a period before.
    realtime rise_time, ready_time, mute_fall, half_fall, clk_en_fall, last_decision;
    integer  decisions, mute_falls, half_falls, clk_en_falls, ready_falls, late_changes;
    integer  blind_decisions, unknown_decisions, unmuted_decisions, blind_strobes;
    real     worst_settle_i, worst_settle_q, worst_error_i, worst_error_q;
    logic    watching = 1'b0;

    task automatic clear_records();
        rise_time         = $realtime;
        ready_time        = -1.0;
        mute_fall         = -1.0;
        half_fall         = -1.0;
        clk_en_fall       = -1.0;
        last_decision     = -1.0;
        decisions         = 0;
        mute_falls        = 0;
        half_falls        = 0;
        clk_en_falls      = 0;
        ready_falls       = 0;
        late_changes      = 0;
        blind_decisions   = 0;
        unknown_decisions = 0;
        unmuted_decisions = 0;
        blind_strobes     = front_i.blind_strobes + front_q.blind_strobes;
        worst_settle_i    = 0.0;
        worst_settle_q    = 0.0;
        worst_error_i     = 0.0;
        worst_error_q     = 0.0;
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real larger(input real a, input real b);
        return a > b ? a : b;
    endfunction

    always @(negedge clk) begin : decision_edges
        logic [4:0] before_i, before_q;
        logic       half_before, mute_before, decision_i, decision_q;
        realtime    edge_time;
        edge_time   = $realtime;
        before_i    = trim_i;
        before_q    = trim_q;
        half_before = half_step;
        mute_before = rf_mute;
        decision_i  = cmp_i;
        decision_q  = cmp_q;
        #0.1;
        if (watching && enable === 1'b1) begin
            if (half_before === 1'b1 && (trim_i !== before_i || trim_q !== before_q || half_step !== 1'b1)) begin
                decisions     = decisions + 1;
                last_decision = edge_time;
                if (front_i.strobe_time != edge_time - PERIOD / 2 || front_q.strobe_time != edge_time - PERIOD / 2)
                    blind_decisions = blind_decisions + 1;
                if ((^{decision_i, decision_q}) === 1'bx)
                    unknown_decisions = unknown_decisions + 1;
                if (mute_before !== 1'b1)
                    unmuted_decisions = unmuted_decisions + 1;
                worst_settle_i = larger(worst_settle_i, magnitude(front_i.settle_mv));
                worst_settle_q = larger(worst_settle_q, magnitude(front_q.settle_mv));
                worst_error_i  = larger(worst_error_i, magnitude(front_i.settle_mv + front_i.noise_mv));
                worst_error_q  = larger(worst_error_q, magnitude(front_q.settle_mv + front_q.noise_mv));
            end else if (half_before === 1'b0 && (trim_i !== before_i || trim_q !== before_q)) begin
                late_changes = late_changes + 1;
            end
        end
    end

    always @(negedge rf_mute) begin
        if (watching && enable === 1'b1) begin
            mute_fall  = $realtime;
            mute_falls = mute_falls + 1;
        end
    end

    always @(negedge half_step) begin
        if (watching && enable === 1'b1) begin
            half_fall  = $realtime;
            half_falls = half_falls + 1;
        end
    end

    always @(negedge cmp_clk_en) begin
        if (watching && enable === 1'b1) begin
            clk_en_fall  = $realtime;
            clk_en_falls = clk_en_falls + 1;
        end
    end

    always @(posedge ready) if (watching && ready_time < 0.0) ready_time = $realtime;
    always @(negedge ready) if (watching && enable === 1'b1) ready_falls = ready_falls + 1;

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    integer  cases          = 0;
    integer  failures       = 0;
    integer  listed_misses  = 0;
    real     worst_ready_ns = 0.0;
    real     pulse_widths [3] = '{10.0, 40.0, 70.0};

    function automatic real draw_comparator_offset();
        return COMPARATOR_SIGMA_MV * $dist_normal(offset_seed, 0, 1000000) / 1.0e6;
    endfunction

    // First falling edge after a time
    function automatic realtime next_fall(input realtime after);
        return (($floor(after / PERIOD)) + 1.0) * PERIOD;
    endfunction

    // Residual of one branch against its bound
    // Inside the range the residual may exceed half a step only by the
    // comparator's offset and its largest error at a decision (noise plus
    // the unsettled part); beyond the range by more than those the code
    // must sit on the rail that lowers the offset most.
    task automatic judge_branch(input string branch, input real offset_mv, input real step_mv,
                                input real comparator_mv, input real error_mv, input logic [4:0] code,
                                input real residual_mv, output string seen, output logic bad);
        real bound_mv, beyond_mv;
        bad  = 1'b0;
        seen = $sformatf("%s offset %+8.3f mV code %2d residual %+7.3f mV", branch, offset_mv, code, residual_mv);
        beyond_mv = magnitude(offset_mv) - RANGE_STEPS * step_mv;
        if ((^code) === 1'bx) begin
            bad  = 1'b1;
            seen = {seen, " UNKNOWN CODE"};
        end else if (beyond_mv <= 0.0) begin
            bound_mv = step_mv / 2.0 + magnitude(comparator_mv) + error_mv;
            bad      = magnitude(residual_mv) > bound_mv;
            seen     = {seen, $sformatf(" (bound %.3f)%s", bound_mv, bad ? " OVER BOUND" : "")};
        end else if (beyond_mv <= magnitude(comparator_mv) + error_mv) begin
            bad  = 1'b1;
            seen = {seen, " BENCH: offset not beyond the range by more than the comparator's error"};
        end else begin
            bad  = code !== (offset_mv > 0.0 ? 5'd0 : 5'd31);
            seen = {seen, $sformatf(" (rail %0d)%s", offset_mv > 0.0 ? 0 : 31, bad ? " WRONG RAIL" : "")};
        end
    endtask

    // Whole sequence from enable's last rise
    task automatic judge_sequence(output string why, output logic bad);
        realtime expected;
        why      = "";
        expected = next_fall(rise_time) + (READY_EDGE - 1) * PERIOD;
        if (ready_time < 0.0)
            why = {why, " no ready;"};
        else if (magnitude(ready_time - expected) > 0.01)
            why = {why, $sformatf(" ready at %.3f ns, expected %.3f ns;", ready_time - rise_time, expected - rise_time)};
        if (ready_time >= 0.0 && ready_time - rise_time > READY_LIMIT_NS)
            why = {why, $sformatf(" ready %.3f ns after enable;", ready_time - rise_time)};
        if (decisions != DECISIONS)
            why = {why, $sformatf(" %0d decisions;", decisions)};
        if (blind_decisions != 0)
            why = {why, $sformatf(" %0d decisions read with no strobe half a period before;", blind_decisions)};
        if (unknown_decisions != 0)
            why = {why, $sformatf(" %0d decisions unknown;", unknown_decisions)};
        if (unmuted_decisions != 0)
            why = {why, $sformatf(" %0d decisions with the RF not muted;", unmuted_decisions)};
        if (front_i.blind_strobes + front_q.blind_strobes != blind_strobes)
            why = {why, " comparator strobed on an unknown trim word;"};
        if (worst_settle_i > SETTLE_SHARE * STEP_I_MV || worst_settle_q > SETTLE_SHARE * STEP_Q_MV)
            why = {why, $sformatf(" unsettled at a decision by %.3f / %.3f mV (limit %.3f / %.3f);",
                                  worst_settle_i, worst_settle_q, SETTLE_SHARE * STEP_I_MV, SETTLE_SHARE * STEP_Q_MV)};
        if (mute_falls != 1 || half_falls != 1 || clk_en_falls != 1)
            why = {why, $sformatf(" mute, half step, clock enable fell %0d, %0d, %0d times;", mute_falls, half_falls, clk_en_falls)};
        else if (mute_fall != last_decision || half_fall != last_decision || clk_en_fall != last_decision)
            why = {why, " mute, half step or clock enable not released at the last decision;"};
        if (ready_time >= 0.0 && mute_fall >= 0.0 && magnitude(ready_time - mute_fall - SETTLE_PERIODS * PERIOD) > 0.01)
            why = {why, $sformatf(" ready %.3f ns after the mute's release;", ready_time - mute_fall)};
        if (late_changes != 0)
            why = {why, " trim word changed after the search;"};
        if (ready_falls != 0 || ready !== 1'b1 || rf_mute !== 1'b0 || half_step !== 1'b0 || cmp_clk_en !== 1'b0)
            why = {why, " outputs not held after ready;"};
        bad = why != "";
    endtask

    task automatic report(input string name, input string listed, input logic bad, input string seen);
        cases = cases + 1;
        if (listed != "") begin
            if (bad) begin
                listed_misses = listed_misses + 1;
                $display("case %s: listed miss (%s):%s", name, listed, seen);
            end else begin
                failures = failures + 1;
                $display("case %s: FAIL listed miss now passes, take it off the list:%s", name, seen);
            end
        end else if (bad) begin
            failures = failures + 1;
            $display("case %s: FAIL%s", name, seen);
        end else begin
            $display("case %s: pass%s", name, seen);
        end
    endtask

    // One calibration
    // Enable is low for two periods, rises rise_phase after a falling edge
    // and, for a pulse case, drops for pulse_ns at pulse_at after that edge.
    task automatic calibrate(input string name, input real offset_i, input real offset_q,
                             input real comparator_i, input real comparator_q, input realtime rise_phase,
                             input realtime pulse_at, input realtime pulse_ns, input string listed);
        realtime edge_time, rise_from_edge;
        logic    bad, bad_i, bad_q, bad_sequence, bad_pulse;
        string   seen, sequence_seen, seen_i, seen_q;
        @(negedge clk);
        enable   = 1'b0;
        watching = 1'b0;
        front_i.set_offsets(offset_i, comparator_i);
        front_q.set_offsets(offset_q, comparator_q);
        repeat (2) @(negedge clk);
        edge_time = $realtime;
        #(rise_phase);
        enable = 1'b1;
        clear_records();
        watching  = 1'b1;
        bad_pulse = 1'b0;
        seen      = "";
        if (pulse_ns > 0.0) begin
            #(pulse_at - rise_phase);
            enable = 1'b0;
            #0.5;
            if (ready !== 1'b0 || trim_i !== 5'b10000 || trim_q !== 5'b10000) begin
                bad_pulse = 1'b1;
                seen = " not restarted at enable's fall;";
            end
            #(pulse_ns - 0.5);
            enable = 1'b1;
            clear_records();
        end
        #1;
        if (ready !== 1'b0 || rf_mute !== 1'b1 || half_step !== 1'b1 || trim_i !== 5'b10000 || trim_q !== 5'b10000) begin
            bad_pulse = 1'b1;
            seen = {seen, $sformatf(" after enable's rise ready %b, mute %b, half step %b, trim words %b %b;",
                                    ready, rf_mute, half_step, trim_i, trim_q)};
        end
        rise_from_edge = rise_time - ($floor(rise_time / PERIOD)) * PERIOD;
        if (rise_from_edge < 0.1 || magnitude(rise_from_edge - PERIOD / 2) < 0.1 || rise_from_edge > PERIOD - 0.1) begin
            bad_pulse = 1'b1;
            seen = {seen, " BENCH: enable rises on a clock edge;"};
        end
        while (ready !== 1'b1 && $realtime - rise_time < 2.0 * READY_LIMIT_NS) @(negedge clk);
        repeat (3) @(negedge clk);
        #1;
        watching = 1'b0;
        judge_sequence(sequence_seen, bad_sequence);
        if (ready_time >= 0.0) worst_ready_ns = larger(worst_ready_ns, ready_time - rise_time);
        judge_branch("I", offset_i, STEP_I_MV, comparator_i, worst_error_i, trim_i, front_i.residual_mv(trim_i),
                     seen_i, bad_i);
        judge_branch("Q", offset_q, STEP_Q_MV, comparator_q, worst_error_q, trim_q, front_q.residual_mv(trim_q),
                     seen_q, bad_q);
        seen = {seen, sequence_seen, " ", seen_i, " | ", seen_q};
        seen = {seen, $sformatf(" | unsettled %.3f / %.3f mV", worst_settle_i, worst_settle_q)};
        if (ready_time >= 0.0) seen = {seen, $sformatf(" | ready %.3f ns", ready_time - rise_time)};
        bad = bad_pulse || bad_sequence || bad_i || bad_q;
        report(name, listed, bad, seen);
    endtask

    // ------------------------------------------------------------------------
    // Enable high from power-up
    // ------------------------------------------------------------------------
    // The logic has no reset but enable, so with enable high from power-up
    // its flops keep whatever they powered up with. A designer would expect
    // a calibration and ready within 1 us all the same; the logic can't
    // give one, so the case stays as a listed miss.
    task automatic power_up_with_enable_high();
        logic  bad_i, bad_q, bad;
        string seen, seen_i, seen_q;
        front_i.set_offsets(7.3, 0.0);
        front_q.set_offsets(-5.1, 0.0);
        clear_records();
        watching = 1'b1;
        #(READY_LIMIT_NS);
        watching = 1'b0;
        seen = $sformatf(" ready %b at %.0f ns, trim words %b %b;", ready, $realtime, trim_i, trim_q);
        judge_branch("I", 7.3, STEP_I_MV, 0.0, worst_error_i, trim_i, front_i.residual_mv(trim_i), seen_i, bad_i);
        judge_branch("Q", -5.1, STEP_Q_MV, 0.0, worst_error_q, trim_q, front_q.residual_mv(trim_q), seen_q, bad_q);
        seen = {seen, " ", seen_i, " | ", seen_q};
        bad = ready !== 1'b1 || bad_i || bad_q;
        report("power_up_enable_high", "no reset but enable, which must be low at power-up (design review, DR-9)", bad, seen);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin : run
        real offset_i, offset_q;
        int  number;

        $display("cal_sar_tb: step %.3f / %.3f mV, half step %.3f / %.3f mV, comparator sigma %.3f mV, noise %.3f mV rms, tau %.1f ns",
                 STEP_I_MV, STEP_Q_MV, HALF_STEP_I_MV, HALF_STEP_Q_MV, COMPARATOR_SIGMA_MV, COMPARATOR_NOISE_MV, SETTLE_TAU_NS);

        power_up_with_enable_high();

        // The first enable low after that power-up
        calibrate("power_up_then_enable_low", 7.3, -5.1, draw_comparator_offset(), draw_comparator_offset(),
                  10.0, 0.0, 0.0, "");

        // Across the range, I upward and Q downward, enable rising at eight phases
        for (number = 0; number < 64; number++) begin
            offset_i = STEP_I_MV * (-15.4 + number * 30.8 / 63.0);
            offset_q = STEP_Q_MV * (15.3 - number * 30.6 / 63.0);
            calibrate($sformatf("range_%02d", number), offset_i, offset_q, draw_comparator_offset(),
                      draw_comparator_offset(), 0.5 + (number % 8) * PERIOD / 8.0, 0.0, 0.0, "");
        end

        // Four sigma of the uncalibrated spread
        calibrate("four_sigma_high", 4.0 * OFFSET_SIGMA_I_MV, 4.0 * OFFSET_SIGMA_Q_MV,
                  draw_comparator_offset(), draw_comparator_offset(), 20.0, 0.0, 0.0, "");
        calibrate("four_sigma_low", -4.0 * OFFSET_SIGMA_I_MV, -4.0 * OFFSET_SIGMA_Q_MV,
                  draw_comparator_offset(), draw_comparator_offset(), 40.0, 0.0, 0.0, "");

        // Beyond the range on both sides, each branch
        calibrate("rail_above", (RANGE_STEPS + 4.0) * STEP_I_MV, (RANGE_STEPS + 4.0) * STEP_Q_MV,
                  draw_comparator_offset(), draw_comparator_offset(), 5.0, 0.0, 0.0, "");
        calibrate("rail_below", -(RANGE_STEPS + 4.0) * STEP_I_MV, -(RANGE_STEPS + 4.0) * STEP_Q_MV,
                  draw_comparator_offset(), draw_comparator_offset(), 25.0, 0.0, 0.0, "");
        calibrate("rail_far_apart", 300.0, -300.0, draw_comparator_offset(), draw_comparator_offset(),
                  45.0, 0.0, 0.0, "");

        // Just under half a step, comparator offset zero
        // Without the half-step cell the search would end a whole step low
        // on the first (residual -0.95 step); with it both end within half
        // a step.
        calibrate("half_step_below", -0.45 * STEP_I_MV, -0.45 * STEP_Q_MV, 0.0, 0.0, 15.0, 0.0, 0.0, "");
        calibrate("half_step_above", 0.45 * STEP_I_MV, 0.45 * STEP_Q_MV, 0.0, 0.0, 35.0, 0.0, 0.0, "");

        // Enable low pulses during the search, eight phases each
        foreach (pulse_widths[width]) begin
            for (number = 0; number < 8; number++) begin
                offset_i = STEP_I_MV * (-12.3 + 3.1 * number);
                offset_q = STEP_Q_MV * (11.7 - 2.9 * number);
                calibrate($sformatf("pulse_%0dns_phase_%0d", int'(pulse_widths[width]), number), offset_i, offset_q,
                          draw_comparator_offset(), draw_comparator_offset(), 10.0,
                          6.0 * PERIOD + number * PERIOD / 8.0, pulse_widths[width], "");
            end
        end

        // A 40 ns pulse in the bias wait, in the mute's settling and after ready
        calibrate("pulse_40ns_wait", 9.1, -3.3, draw_comparator_offset(), draw_comparator_offset(),
                  10.0, 3.0 * PERIOD + 5.0, 40.0, "");
        calibrate("pulse_40ns_settle", -17.2, 12.6, draw_comparator_offset(), draw_comparator_offset(),
                  10.0, real'(READY_EDGE - 2) * PERIOD + 5.0, 40.0, "");
        calibrate("pulse_40ns_after_ready", 3.9, 21.4, draw_comparator_offset(), draw_comparator_offset(),
                  10.0, real'(READY_EDGE + 2) * PERIOD + 5.0, 40.0, "");

        $display("cal_sar_tb summary: cases %0d, failures %0d, listed misses %0d, worst enable to ready %.3f ns",
                 cases, failures, listed_misses, worst_ready_ns);
        $finish;
    end

    // Watchdog
    initial begin
        #1ms;
        $fatal(1, "cal_sar_tb: the cases did not finish within 1 ms");
    end

endmodule
