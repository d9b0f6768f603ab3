// ============================================================================
// frontend_branch.sv : one IF branch, trim DAC and comparator
// ============================================================================
`timescale 1ns / 1ps

module frontend_branch #(
    parameter real STEP_MV       = 1.0,
    parameter real HALF_STEP_MV  = 0.5,
    parameter real TAU_NS        = 16.0,
    parameter real NOISE_MV      = 0.0,
    parameter real REGENERATE_NS = 1.0
) (
    input  logic       clk,
    input  logic       clk_en,
    input  logic       half_step,
    input  logic [4:0] trim,
    output logic       decision
);

    // Set by the bench
    real    offset_mv            = 0.0;
    real    comparator_offset_mv = 0.0;
    integer seed                 = 1;

    // Last strobe, read by the bench
    realtime strobe_time   = -1.0;
    real     settle_mv     = 0.0;
    real     noise_mv      = 0.0;
    real     input_mv      = 0.0;
    integer  strobes       = 0;
    integer  blind_strobes = 0;

    // Levels
    // The DAC's levels are symmetric about zero with no zero level, (2c-31)
    // half steps; the half-step cell lowers them by half a step.
    function automatic real level_mv(input logic [4:0] code, input logic half);
        return offset_mv + STEP_MV * (real'(code) - 15.5) - (half ? HALF_STEP_MV : 0.0);
    endfunction

    function automatic real residual_mv(input logic [4:0] code);
        return level_mv(code, 1'b0);
    endfunction

    // Settling
    // The comparator input moves from where it was toward the new code's
    // level with one time constant.
    real     start_mv   = 0.0;
    real     target_mv  = 0.0;
    realtime changed_at = 0.0;
    logic    known      = 1'b0;

    function automatic real now_mv();
        return target_mv + (start_mv - target_mv) * $exp(-($realtime - changed_at) / TAU_NS);
    endfunction

    always @(trim or half_step) begin
        if ((^{trim, half_step}) === 1'bx) begin
            known = 1'b0;
        end else begin
            start_mv   = known ? now_mv() : level_mv(trim, half_step);
            target_mv  = level_mv(trim, half_step);
            changed_at = $realtime;
            known      = 1'b1;
        end
    end

    // New offsets appear settled
    task automatic set_offsets(input real offset, input real comparator_offset);
        offset_mv            = offset;
        comparator_offset_mv = comparator_offset;
        if (known) begin
            start_mv   = level_mv(trim, half_step);
            target_mv  = start_mv;
            changed_at = $realtime;
        end
    endtask

    // Comparator
    // Strobed on the rising edge while enabled; the SR latch holds the
    // decision otherwise.
    always @(posedge clk) begin
        if (clk_en === 1'b1) begin
            strobes     = strobes + 1;
            strobe_time = $realtime;
            noise_mv    = NOISE_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;
            if (known) begin
                input_mv  = now_mv();
                settle_mv = input_mv - target_mv;
                decision <= #(REGENERATE_NS) (input_mv + comparator_offset_mv + noise_mv > 0.0);
            end else begin
                blind_strobes = blind_strobes + 1;
                decision <= #(REGENERATE_NS) 1'bx;
            end
        end else if (clk_en !== 1'b0) begin
            decision <= #(REGENERATE_NS) 1'bx;
        end
    end

endmodule
