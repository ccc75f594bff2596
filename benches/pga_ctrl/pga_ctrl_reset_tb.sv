// Reset test of the phase control
//
// Thirty-two copies of pga_ctrl start with their range registers unknown, each with its inputs
// held in one phase: PHI1 high, PHI1 high after PHI1E falls, between phases, or PHI2 high, with
// RANGE low or high, RANGE16 low or high, and RST_N high or unknown before the reset. RST_N then goes low for all of
// them, is released with the phases still held, and three full cycles follow. Every output of
// every copy is sampled each 0.5 ns, from 0.25 ns after RST_N falls to the end, and each sample that is X or
// Z counts. The test ends with the lines "samples = N", "start_unknown = N" and
// "reset_unknown = N". start_unknown counts the copies that showed an unknown output before the
// reset, which tells that the test did start from an unknown state.

`timescale 1ns / 1ps

module pga_ctrl_reset_tb;

    // Cases
    localparam integer COPIES = 32;

    // Times, ns
    localparam real RANGE_SET = 1.0;
    localparam real RESET_ASSERT = 20.0;
    localparam real RESET_RELEASE = 220.0;
    localparam real CYCLES_START = 300.0;
    localparam real PERIOD = 1000.0;
    localparam integer CYCLES = 3;
    localparam real SAMPLE_STEP = 0.5;

    // Phase edges at 1 MS/s, ns from the PHI1 rise
    localparam real PHI1E_FALL = 482.0;
    localparam real PHI1_FALL = 485.0;
    localparam real PHI2_RISE = 490.0;
    localparam real PHI2_FALL = 995.0;

    // Designs
    logic [COPIES-1:0] phi1, phi1e, phi2, range_sel, range16_sel, rst_n;
    wire [COPIES-1:0] sample, sample_early, amplify, amplify_g1, amplify_g4, amplify_b, short_b;
    wire [COPIES-1:0] autozero, noise_hold, cm_select, output_reset, preset;

    genvar copy;
    generate
        for (copy = 0; copy < COPIES; copy = copy + 1) begin : copies
            pga_ctrl dut (
                .phi1(phi1[copy]),
                .phi1e(phi1e[copy]),
                .phi2(phi2[copy]),
                .range_sel(range_sel[copy]),
                .range16_sel(range16_sel[copy]),
                .rst_n(rst_n[copy]),
                .sample(sample[copy]),
                .sample_early(sample_early[copy]),
                .amplify(amplify[copy]),
                .amplify_g1(amplify_g1[copy]),
                .amplify_g4(amplify_g4[copy]),
                .amplify_b(amplify_b[copy]),
                .short_b(short_b[copy]),
                .autozero(autozero[copy]),
                .noise_hold(noise_hold[copy]),
                .cm_select(cm_select[copy]),
                .output_reset(output_reset[copy]),
                .preset(preset[copy])
            );
        end
    endgenerate

    // Unknown outputs of one copy
    function automatic integer unknown_outputs(input integer index);
        logic [11:0] outputs;
        integer bit_index;
        outputs = {sample[index], sample_early[index], amplify[index], amplify_g1[index], amplify_g4[index],
                   amplify_b[index], short_b[index], autozero[index], noise_hold[index], cm_select[index],
                   output_reset[index], preset[index]};
        unknown_outputs = 0;
        for (bit_index = 0; bit_index < 12; bit_index = bit_index + 1) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs = unknown_outputs + 1;
            end
        end
    endfunction

    // Sampling
    integer samples = 0;
    integer reset_unknown = 0;
    integer start_unknown = 0;
    logic counting = 1'b0;

    // Samples fall midway between the bench's changes, which all come on whole nanoseconds
    initial begin : sampler
        integer index;
        integer found;
        #(SAMPLE_STEP / 2.0);
        forever begin
            if (counting) begin
                samples = samples + 1;
                for (index = 0; index < COPIES; index = index + 1) begin
                    found = unknown_outputs(index);
                    if (found > 0 && reset_unknown < 20) begin
                        $display("UNKNOWN copy %0d at %0.3f ns: sample %b sample_early %b amplify %b amplify_g1 %b amplify_g4 %b amplify_b %b short_b %b autozero %b noise_hold %b cm_select %b output_reset %b preset %b",
                                 index, $realtime, sample[index], sample_early[index], amplify[index],
                                 amplify_g1[index], amplify_g4[index], amplify_b[index], short_b[index],
                                 autozero[index], noise_hold[index], cm_select[index], output_reset[index],
                                 preset[index]);
                    end
                    reset_unknown = reset_unknown + found;
                end
            end
            #(SAMPLE_STEP);
        end
    end

    // Phase state of all copies at once
    task automatic phases(input logic phi1_level, input logic phi1e_level, input logic phi2_level);
        phi1 = {COPIES{phi1_level}};
        phi1e = {COPIES{phi1e_level}};
        phi2 = {COPIES{phi2_level}};
    endtask

    integer index;
    integer cycle;

    initial begin
        // Held phases, RANGE, RANGE16 and RST_N of each copy
        // Both pins are unknown at the start, so a PHI1 rise at time zero loads unknown registers.
        for (index = 0; index < COPIES; index = index + 1) begin
            phi1[index] = (index % 4) < 2;
            phi1e[index] = (index % 4) == 0;
            phi2[index] = (index % 4) == 3;
            range_sel[index] = 1'bx;
            range16_sel[index] = 1'bx;
            rst_n[index] = ((index / 8) % 2 == 0) ? 1'b1 : 1'bx;
        end
        #(RANGE_SET);
        for (index = 0; index < COPIES; index = index + 1) begin
            range_sel[index] = (index / 4) % 2;
            range16_sel[index] = index / 16;
        end

        // Unknown state before the reset
        #(RESET_ASSERT - RANGE_SET - 1.0);
        for (index = 0; index < COPIES; index = index + 1) begin
            if (unknown_outputs(index) > 0) begin
                start_unknown = start_unknown + 1;
            end
        end
        #(1.0);

        // Reset in the held phase
        rst_n = {COPIES{1'b0}};
        counting = 1'b1;
        #(RESET_RELEASE - RESET_ASSERT);
        rst_n = {COPIES{1'b1}};

        // Full cycles after the release, RANGE and RANGE16 inverted in the second one
        #(CYCLES_START - RESET_RELEASE);
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            if (cycle == 1) begin
                range_sel = ~range_sel;
                range16_sel = ~range16_sel;
            end
            phases(1'b1, 1'b1, 1'b0);
            #(PHI1E_FALL);
            phases(1'b1, 1'b0, 1'b0);
            #(PHI1_FALL - PHI1E_FALL);
            phases(1'b0, 1'b0, 1'b0);
            #(PHI2_RISE - PHI1_FALL);
            phases(1'b0, 1'b0, 1'b1);
            #(PHI2_FALL - PHI2_RISE);
            phases(1'b0, 1'b0, 1'b0);
            #(PERIOD - PHI2_FALL);
        end

        counting = 1'b0;
        $display("samples = %0d", samples);
        $display("start_unknown = %0d", start_unknown);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
