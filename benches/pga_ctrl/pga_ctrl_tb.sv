// Self-checking bench of the phase control
//
// A reference model of pga_ctrl runs beside the design. The bench drives PHI1, PHI1E, PHI2,
// RANGE, RANGE16 and RST_N from one process, updates the model in the same statements, and
// compares all twelve outputs just after each change and just before the next one. A failure is
// one output that differs from the model at one check, an unknown output included. Whenever the
// model's registered RANGE16 is low, each check also compares every output with the first
// release's line, written apart from the model, and each output that differs there is a failure
// too. The bench ends with the lines "checks = N", "first_release_checks = N" and "failures = N".
//
// The late phase copies are kit delay gates with no delay in this zero-delay simulation, so the
// model takes them equal to their phases. Their timing is the range_glitches bench's.

`timescale 1ns / 1ps

module pga_ctrl_tb;

    // Phase edges at 1 MS/s, ns from the PHI1 rise
    localparam real PERIOD = 1000.0;
    localparam real PHI1E_FALL = 482.0;
    localparam real PHI1_FALL = 485.0;
    localparam real PHI2_RISE = 490.0;
    localparam real PHI2_FALL = 995.0;

    // Random sequences, fixed seed
    localparam integer SEED = 20260611;
    localparam integer RANDOM_CYCLES = 600;
    localparam integer RANDOM_TOGGLES = 20000;

    // Time from a change to its check, ns
    localparam real SETTLE = 0.1;

    // Failure lines printed in full
    localparam integer SHOWN_FAILURES = 20;

    // Stimulus kinds
    // RANGE and RANGE16 are blocking changes. RANGE_LATE and RANGE16_LATE are nonblocking ones,
    // which land after every process that the same time step woke, as if a register on the PHI1
    // rise drove the pin.
    localparam integer PHI1 = 0;
    localparam integer PHI1E = 1;
    localparam integer PHI2 = 2;
    localparam integer RANGE = 3;
    localparam integer RANGE_LATE = 4;
    localparam integer RESET = 5;
    localparam integer RANGE16 = 6;
    localparam integer RANGE16_LATE = 7;

    // Outputs
    localparam integer OUTPUTS = 12;
    localparam string OUTPUT_NAMES = "sample sample_early amplify amplify_g1 amplify_g4 amplify_b short_b autozero noise_hold cm_select output_reset preset";

    // Design
    logic phi1, phi1e, phi2, range_sel, range16_sel, rst_n;
    wire sample, sample_early, amplify, amplify_g1, amplify_g4, amplify_b, short_b;
    wire autozero, noise_hold, cm_select, output_reset, preset;

    pga_ctrl dut (
        .phi1(phi1),
        .phi1e(phi1e),
        .phi2(phi2),
        .range_sel(range_sel),
        .range16_sel(range16_sel),
        .rst_n(rst_n),
        .sample(sample),
        .sample_early(sample_early),
        .amplify(amplify),
        .amplify_g1(amplify_g1),
        .amplify_g4(amplify_g4),
        .amplify_b(amplify_b),
        .short_b(short_b),
        .autozero(autozero),
        .noise_hold(noise_hold),
        .cm_select(cm_select),
        .output_reset(output_reset),
        .preset(preset)
    );

    // Reference model
    // gain4 and gain16 are the registered RANGE and RANGE16 that the design must hold. A PHI1
    // rise while RST_N is high takes both pins as they stand at that statement, and RST_N low
    // clears both at once and keeps them cleared.
    logic gain4;
    logic gain16;

    function automatic logic [OUTPUTS-1:0] expected();
        logic [OUTPUTS-1:0] outputs;
        outputs[11] = phi1;
        outputs[10] = phi1e && !gain16;
        outputs[9] = phi2;
        outputs[8] = phi2 && !gain4 && !gain16;
        outputs[7] = phi2 && (gain4 || gain16);
        outputs[6] = phi2 && !gain16;
        outputs[5] = phi2 && gain16;
        outputs[4] = phi1e && gain16;
        outputs[3] = phi1 && gain16;
        outputs[2] = phi1 && gain16;
        outputs[1] = !phi2 && !(phi1 && gain16);
        outputs[0] = (rst_n === 1'b0);
        return outputs;
    endfunction

    // First release's lines, with RANGE16 low
    // These are the six lines of the first release, amplify_b on PHI2 as the first release's
    // group flip, output_reset as its ~PHI2, and the gain-16 lines low.
    function automatic logic [OUTPUTS-1:0] first_release();
        logic [OUTPUTS-1:0] outputs;
        outputs[11] = phi1;
        outputs[10] = phi1e;
        outputs[9] = phi2;
        outputs[8] = phi2 && !gain4;
        outputs[7] = phi2 && gain4;
        outputs[6] = phi2;
        outputs[5] = 1'b0;
        outputs[4] = 1'b0;
        outputs[3] = 1'b0;
        outputs[2] = 1'b0;
        outputs[1] = !phi2;
        outputs[0] = (rst_n === 1'b0);
        return outputs;
    endfunction

    // Counts
    integer checks = 0;
    integer first_release_checks = 0;
    integer failures = 0;
    integer seed = SEED;
    string section = "start";

    // Mismatching outputs of one comparison, counted and shown
    task automatic compare(input logic [OUTPUTS-1:0] seen, input logic [OUTPUTS-1:0] wanted, input string against);
        integer bit_index;
        for (bit_index = 0; bit_index < OUTPUTS; bit_index = bit_index + 1) begin
            if (seen[bit_index] !== wanted[bit_index]) begin
                failures = failures + 1;
            end
        end
        if (seen !== wanted && failures <= SHOWN_FAILURES) begin
            $display("FAIL %s at %0.3f ns against the %s: outputs %b, expected %b (%s), inputs phi1 %b phi1e %b phi2 %b range %b range16 %b rst_n %b",
                     section, $realtime, against, seen, wanted, OUTPUT_NAMES, phi1, phi1e, phi2, range_sel,
                     range16_sel, rst_n);
        end
    endtask

    // One check of all twelve outputs
    task automatic check();
        logic [OUTPUTS-1:0] seen;
        seen = {sample, sample_early, amplify, amplify_g1, amplify_g4, amplify_b, short_b, autozero, noise_hold,
                cm_select, output_reset, preset};
        checks = checks + 1;
        compare(seen, expected(), "model");
        if (gain16 === 1'b0) begin
            first_release_checks = first_release_checks + 1;
            compare(seen, first_release(), "first release");
        end
    endtask

    // Advance to an absolute time, checking after the last change and before the next one
    task automatic advance_to(input real target);
        real gap;
        gap = target - $realtime;
        if (gap > 2.0 * SETTLE) begin
            #(SETTLE);
            check();
            #(target - SETTLE - $realtime);
            check();
            #(target - $realtime);
        end else if (gap > 0.0) begin
            #(gap / 2.0);
            check();
            #(target - $realtime);
        end
    endtask

    // One stimulus change, with the model updated in the same statement order
    task automatic apply(input integer kind, input logic value);
        case (kind)
            PHI1: begin
                if (value === 1'b1 && phi1 === 1'b0 && rst_n === 1'b1) begin
                    gain4 = range_sel;
                    gain16 = range16_sel;
                end
                phi1 = value;
            end
            PHI1E: phi1e = value;
            PHI2: phi2 = value;
            RANGE: range_sel = value;
            RANGE_LATE: range_sel <= value;
            RANGE16: range16_sel = value;
            RANGE16_LATE: range16_sel <= value;
            RESET: begin
                if (value === 1'b0) begin
                    gain4 = 1'b0;
                    gain16 = 1'b0;
                end
                rst_n = value;
            end
            default: $fatal(1, "unknown stimulus kind %0d", kind);
        endcase
    endtask

    // Event list of one cycle, kept sorted by time and then by rank
    localparam integer MAX_EVENTS = 16;
    real event_time [0:MAX_EVENTS-1];
    integer event_rank [0:MAX_EVENTS-1];
    integer event_kind [0:MAX_EVENTS-1];
    logic event_value [0:MAX_EVENTS-1];
    integer event_count = 0;

    task automatic add_event(input real time_ns, input integer rank, input integer kind, input logic value);
        integer slot;
        if (event_count == MAX_EVENTS) begin
            $fatal(1, "event list full");
        end
        slot = event_count;
        while (slot > 0 && (event_time[slot-1] > time_ns
                            || (event_time[slot-1] == time_ns && event_rank[slot-1] > rank))) begin
            event_time[slot] = event_time[slot-1];
            event_rank[slot] = event_rank[slot-1];
            event_kind[slot] = event_kind[slot-1];
            event_value[slot] = event_value[slot-1];
            slot = slot - 1;
        end
        event_time[slot] = time_ns;
        event_rank[slot] = rank;
        event_kind[slot] = kind;
        event_value[slot] = value;
        event_count = event_count + 1;
    endtask

    // Ranks within one time step
    // RST_N and a blocking RANGE change come before the phase edges, a late RANGE after them.
    localparam integer BEFORE_EDGE = 0;
    localparam integer EDGE = 1;
    localparam integer AFTER_EDGE = 2;

    // Phase edges of one cycle
    // phi1e_lead moves the PHI1E rise against the PHI1 rise, ns earlier when positive. The
    // phases stay at their nominal edges otherwise.
    task automatic add_phases(input real phi1e_lead);
        real phi1_rise;
        real phi1e_rise;
        phi1_rise = (phi1e_lead > 0.0) ? phi1e_lead : 0.0;
        phi1e_rise = (phi1e_lead < 0.0) ? -phi1e_lead : 0.0;
        add_event(phi1e_rise, EDGE, PHI1E, 1'b1);
        add_event(phi1_rise, EDGE, PHI1, 1'b1);
        add_event(PHI1E_FALL, EDGE, PHI1E, 1'b0);
        add_event(PHI1_FALL, EDGE, PHI1, 1'b0);
        add_event(PHI2_RISE, EDGE, PHI2, 1'b1);
        add_event(PHI2_FALL, EDGE, PHI2, 1'b0);
    endtask

    // Run the listed events from the present time as the cycle's start, and empty the list
    task automatic run_cycle();
        real start;
        integer index;
        start = $realtime;
        for (index = 0; index < event_count; index = index + 1) begin
            advance_to(start + event_time[index]);
            apply(event_kind[index], event_value[index]);
        end
        advance_to(start + PERIOD);
        event_count = 0;
    endtask

    // Nominal cycle
    task automatic nominal_cycle();
        add_phases(0.0);
        run_cycle();
    endtask

    // Random helpers
    function automatic integer random_below(input integer limit);
        random_below = $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic random_bit();
        random_bit = random_below(2);
    endfunction

    // Ranges as pin levels
    // Gain 16 leaves RANGE as it is unless told, since RANGE16 high overrides it.
    localparam integer GAIN1 = 1;
    localparam integer GAIN4 = 4;
    localparam integer GAIN16 = 16;
    localparam integer GAIN16_RANGE_LOW = 160;
    localparam integer GAIN16_RANGE_HIGH = 161;

    function automatic string range_name(input integer gain);
        case (gain)
            GAIN1: range_name = "gain 1";
            GAIN4: range_name = "gain 4";
            GAIN16_RANGE_LOW: range_name = "gain 16 with RANGE low";
            GAIN16_RANGE_HIGH: range_name = "gain 16 with RANGE high";
            default: range_name = "gain 16";
        endcase
    endfunction

    // Both pins to one range at one time, blocking before the edge or nonblocking after it
    task automatic add_range(input real time_ns, input logic late, input integer gain);
        integer rank;
        integer range_kind;
        integer range16_kind;
        rank = late ? AFTER_EDGE : BEFORE_EDGE;
        range_kind = late ? RANGE_LATE : RANGE;
        range16_kind = late ? RANGE16_LATE : RANGE16;
        case (gain)
            GAIN1: begin
                add_event(time_ns, rank, range_kind, 1'b0);
                add_event(time_ns, rank, range16_kind, 1'b0);
            end
            GAIN4: begin
                add_event(time_ns, rank, range_kind, 1'b1);
                add_event(time_ns, rank, range16_kind, 1'b0);
            end
            GAIN16_RANGE_LOW: begin
                add_event(time_ns, rank, range_kind, 1'b0);
                add_event(time_ns, rank, range16_kind, 1'b1);
            end
            GAIN16_RANGE_HIGH: begin
                add_event(time_ns, rank, range_kind, 1'b1);
                add_event(time_ns, rank, range16_kind, 1'b1);
            end
            default: add_event(time_ns, rank, range16_kind, 1'b1);
        endcase
    endtask

    // One nominal cycle that changes the range once
    task automatic range_cycle(input real time_ns, input logic late, input integer gain);
        add_phases(0.0);
        add_range(time_ns, late, gain);
        run_cycle();
    endtask

    // RANGE or RANGE16 change at a random time of a cycle, or on the PHI1 rise in either order
    task automatic add_random_range();
        integer choice;
        integer pin;
        logic value;
        choice = random_below(8);
        pin = random_bit() ? RANGE16 : RANGE;
        value = random_bit();
        case (choice)
            0: add_event(0.0, BEFORE_EDGE, pin, value);
            1: add_event(0.0, AFTER_EDGE, (pin == RANGE16) ? RANGE16_LATE : RANGE_LATE, value);
            2: add_event(1 + random_below(PHI1_FALL - 1), BEFORE_EDGE, pin, value);
            3: add_event(PHI1_FALL + random_below(PHI2_RISE - PHI1_FALL + 1), BEFORE_EDGE, pin, value);
            4: add_event(PHI2_RISE + random_below(PHI2_FALL - PHI2_RISE + 1), BEFORE_EDGE, pin, value);
            5: add_event(PHI2_FALL + random_below(PERIOD - PHI2_FALL), BEFORE_EDGE, pin, value);
            default: ;
        endcase
    endtask

    integer cycle;
    integer step;
    integer phase_in;
    integer phase_out;
    integer kind;
    integer from_index;
    integer to_index;
    integer place;
    integer start_index;
    integer ranges [0:3];
    real change_times [0:5];
    logic change_late [0:5];
    string change_names [0:5];
    real assert_times [0:3];
    real release_times [0:3];
    string phase_names [0:3];
    integer reset_ranges [0:1];

    initial begin
        // Reset from power-up
        // RST_N falls 1 ns in, once the registers' process waits for its edge. The registers are
        // unknown until then, which no output shows while PHI1 and PHI2 are low.
        section = "power-up reset";
        phi1 = 1'b0;
        phi1e = 1'b0;
        phi2 = 1'b0;
        range_sel = 1'b1;
        range16_sel = 1'b1;
        rst_n = 1'b1;
        gain4 = 1'bx;
        gain16 = 1'bx;
        advance_to(1.0);
        apply(RESET, 1'b0);
        advance_to(100.0);

        // Phase cycles held in reset, RANGE and RANGE16 high
        nominal_cycle();
        add_phases(0.0);
        add_event(700.0, BEFORE_EDGE, RESET, 1'b1);
        run_cycle();

        // Both taken at the PHI1 rise, then gain 16 in this cycle
        section = "gain 16 after the reset";
        nominal_cycle();

        // Every change between the ranges, at every place in the cycle
        // Each case starts with the old range taken at a PHI1 rise, changes the pins once, and
        // runs one more cycle, which takes the new range. On the PHI1 rise itself the outcome
        // follows the order of the statements in one time step. A blocking change before the
        // rise is there when the registers' process runs, so they take the new range in that
        // cycle. A nonblocking change at the edge lands after that process, so they keep the
        // old range until the next rise. A blocking change after the rise would be a race in the
        // language and is never driven.
        ranges[0] = GAIN1;
        ranges[1] = GAIN4;
        ranges[2] = GAIN16_RANGE_LOW;
        ranges[3] = GAIN16_RANGE_HIGH;
        change_times[0] = 0.0;
        change_late[0] = 1'b0;
        change_names[0] = "exactly on the PHI1 rise, before it";
        change_times[1] = 0.0;
        change_late[1] = 1'b1;
        change_names[1] = "exactly on the PHI1 rise, after it";
        change_times[2] = 200.0;
        change_late[2] = 1'b0;
        change_names[2] = "during PHI1 high";
        change_times[3] = 487.0;
        change_late[3] = 1'b0;
        change_names[3] = "between phases";
        change_times[4] = 700.0;
        change_late[4] = 1'b0;
        change_names[4] = "during PHI2 high";
        change_times[5] = 997.0;
        change_late[5] = 1'b0;
        change_names[5] = "after PHI2";
        for (from_index = 0; from_index < 4; from_index = from_index + 1) begin
            for (to_index = 0; to_index < 4; to_index = to_index + 1) begin
                if (to_index != from_index) begin
                    for (place = 0; place < 6; place = place + 1) begin
                        section = {range_name(ranges[from_index]), " to ", range_name(ranges[to_index]), " ",
                                   change_names[place]};
                        range_cycle(0.0, 1'b0, ranges[from_index]);
                        range_cycle(change_times[place], change_late[place], ranges[to_index]);
                        nominal_cycle();
                    end
                end
            end
        end

        // RANGE and RANGE16 apart, one before the PHI1 rise and one after it
        // The registers then take a range that neither the old nor the new pins give.
        section = "gain 4 to gain 16, RANGE16 late on the edge";
        range_cycle(0.0, 1'b0, GAIN4);
        add_phases(0.0);
        add_event(0.0, BEFORE_EDGE, RANGE, 1'b0);
        add_event(0.0, AFTER_EDGE, RANGE16_LATE, 1'b1);
        run_cycle();
        nominal_cycle();
        section = "gain 16 to gain 4, RANGE late on the edge";
        range_cycle(0.0, 1'b0, GAIN16_RANGE_LOW);
        add_phases(0.0);
        add_event(0.0, BEFORE_EDGE, RANGE16, 1'b0);
        add_event(0.0, AFTER_EDGE, RANGE_LATE, 1'b1);
        run_cycle();
        nominal_cycle();

        // PHI1E rise apart from the PHI1 rise
        // The pins change between the two rises, so a register on PHI1E takes the other value.
        section = "PHI1E rising 2 ns early, RANGE";
        range_cycle(0.0, 1'b0, GAIN4);
        add_phases(2.0);
        add_event(1.0, BEFORE_EDGE, RANGE, 1'b0);
        run_cycle();
        nominal_cycle();
        section = "PHI1E rising 2 ns late, RANGE";
        add_phases(-2.0);
        add_event(1.0, BEFORE_EDGE, RANGE, 1'b1);
        run_cycle();
        nominal_cycle();
        section = "PHI1E rising 2 ns early, RANGE16";
        add_phases(2.0);
        add_event(1.0, BEFORE_EDGE, RANGE16, 1'b1);
        run_cycle();
        nominal_cycle();
        section = "PHI1E rising 2 ns late, RANGE16";
        add_phases(-2.0);
        add_event(1.0, BEFORE_EDGE, RANGE16, 1'b0);
        run_cycle();
        nominal_cycle();

        // RST_N asserted in each phase and released in each phase of the next cycle
        // The pins stay at gain 4 or gain 16, so a PHI1 rise inside the reset must leave gain 1.
        assert_times[0] = 200.0;
        assert_times[1] = 483.0;
        assert_times[2] = 487.0;
        assert_times[3] = 700.0;
        release_times[0] = 210.0;
        release_times[1] = 484.0;
        release_times[2] = 488.0;
        release_times[3] = 710.0;
        phase_names[0] = "PHI1 high";
        phase_names[1] = "PHI1 high, PHI1E low";
        phase_names[2] = "between phases";
        phase_names[3] = "PHI2 high";
        reset_ranges[0] = GAIN4;
        reset_ranges[1] = GAIN16_RANGE_HIGH;
        for (start_index = 0; start_index < 2; start_index = start_index + 1) begin
            for (phase_in = 0; phase_in < 4; phase_in = phase_in + 1) begin
                for (phase_out = 0; phase_out < 4; phase_out = phase_out + 1) begin
                    section = {"RST_N at ", range_name(reset_ranges[start_index]), " asserted in ",
                               phase_names[phase_in], ", released in ", phase_names[phase_out]};
                    range_cycle(0.0, 1'b0, reset_ranges[start_index]);
                    add_phases(0.0);
                    add_event(assert_times[phase_in], BEFORE_EDGE, RESET, 1'b0);
                    run_cycle();
                    add_phases(0.0);
                    add_event(release_times[phase_out], BEFORE_EDGE, RESET, 1'b1);
                    run_cycle();
                    nominal_cycle();
                end
            end

            // Short RST_N pulses inside one phase
            for (phase_in = 0; phase_in < 4; phase_in = phase_in + 1) begin
                section = {"RST_N pulse at ", range_name(reset_ranges[start_index]), " in ", phase_names[phase_in]};
                range_cycle(0.0, 1'b0, reset_ranges[start_index]);
                add_phases(0.0);
                add_event(assert_times[phase_in], BEFORE_EDGE, RESET, 1'b0);
                add_event(assert_times[phase_in] + 1.0, BEFORE_EDGE, RESET, 1'b1);
                run_cycle();
                nominal_cycle();
            end
        end

        // Seeded random cycles
        // Each cycle may move the PHI1E rise, change RANGE or RANGE16 at a random time or on the
        // edge, and
        // assert or release RST_N at a random time. RST_N never moves within 5 ns of the PHI1
        // rise. A release on the rise breaks the register's recovery time, and the netlist's
        // zero-delay cells then give either outcome, so the flow's timing bounds that case and
        // this bench does not drive it.
        section = "random cycles";
        for (cycle = 0; cycle < RANDOM_CYCLES; cycle = cycle + 1) begin
            case (random_below(6))
                0: add_phases(1.0 + random_below(3));
                1: add_phases(-1.0 - random_below(3));
                default: add_phases(0.0);
            endcase
            add_random_range();
            if (random_below(3) == 0) begin
                add_random_range();
            end
            if (rst_n === 1'b0) begin
                if (random_below(2) == 0) begin
                    add_event(5 + random_below(PERIOD - 5), BEFORE_EDGE, RESET, 1'b1);
                end
            end else if (random_below(8) == 0) begin
                add_event(5 + random_below(PERIOD - 5), BEFORE_EDGE, RESET, 1'b0);
            end
            run_cycle();
        end
        if (rst_n === 1'b0) begin
            add_phases(0.0);
            add_event(100.0, BEFORE_EDGE, RESET, 1'b1);
            run_cycle();
        end

        // Seeded random toggles of any input, overlapping phases included
        // Now and then RANGE or RANGE16 and PHI1 change in one time step, in either order.
        section = "random toggles";
        for (step = 0; step < RANDOM_TOGGLES; step = step + 1) begin
            kind = random_below(10);
            case (kind)
                0: apply(PHI1, !phi1);
                1: apply(PHI1E, !phi1e);
                2: apply(PHI2, !phi2);
                3: apply(RANGE, !range_sel);
                4: apply(RESET, (random_below(6) == 0) ? 1'b0 : 1'b1);
                5: begin
                    apply(RANGE, !range_sel);
                    apply(PHI1, !phi1);
                end
                6: apply(RANGE16, !range16_sel);
                7: begin
                    apply(RANGE16, !range16_sel);
                    apply(PHI1, !phi1);
                end
                8: begin
                    apply(PHI1, !phi1);
                    apply(RANGE16_LATE, !range16_sel);
                end
                default: begin
                    apply(PHI1, !phi1);
                    apply(RANGE_LATE, !range_sel);
                end
            endcase
            advance_to($realtime + 1.0 + random_below(20));
        end

        $display("checks = %0d", checks);
        $display("first_release_checks = %0d", first_release_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
