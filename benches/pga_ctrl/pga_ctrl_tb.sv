// Self-checking bench of the phase control
//
// A reference model of pga_ctrl runs beside the design. The bench drives PHI1, PHI1E, PHI2,
// RANGE and RST_N from one process, updates the model in the same statements, and compares all
// six outputs just after each change and just before the next one. A failure is one output that
// differs from the model at one check, an unknown output included. The bench ends with the lines
// "checks = N" and "failures = N".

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
    // RANGE is a blocking change. RANGE_LATE is a nonblocking one, which lands after every
    // process that the same time step woke, as if a register on the PHI1 rise drove RANGE.
    localparam integer PHI1 = 0;
    localparam integer PHI1E = 1;
    localparam integer PHI2 = 2;
    localparam integer RANGE = 3;
    localparam integer RANGE_LATE = 4;
    localparam integer RESET = 5;

    // Design
    logic phi1, phi1e, phi2, range_sel, rst_n;
    wire sample, sample_early, amplify, amplify_g1, amplify_g4, preset;

    pga_ctrl dut (
        .phi1(phi1),
        .phi1e(phi1e),
        .phi2(phi2),
        .range_sel(range_sel),
        .rst_n(rst_n),
        .sample(sample),
        .sample_early(sample_early),
        .amplify(amplify),
        .amplify_g1(amplify_g1),
        .amplify_g4(amplify_g4),
        .preset(preset)
    );

    // Reference model
    // gain4 is the range that the design must hold. A PHI1 rise while RST_N is high takes RANGE
    // as it stands at that statement, and RST_N low clears it at once and keeps it cleared.
    logic gain4;

    function automatic logic [5:0] expected();
        logic [5:0] outputs;
        outputs[5] = phi1;
        outputs[4] = phi1e;
        outputs[3] = phi2;
        outputs[2] = phi2 && !gain4;
        outputs[1] = phi2 && gain4;
        outputs[0] = (rst_n === 1'b0);
        return outputs;
    endfunction

    // Counts
    integer checks = 0;
    integer failures = 0;
    integer seed = SEED;
    string section = "start";

    // One check of all six outputs
    task automatic check();
        logic [5:0] seen;
        logic [5:0] wanted;
        integer bit_index;
        seen = {sample, sample_early, amplify, amplify_g1, amplify_g4, preset};
        wanted = expected();
        checks = checks + 1;
        for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1) begin
            if (seen[bit_index] !== wanted[bit_index]) begin
                failures = failures + 1;
            end
        end
        if (seen !== wanted && failures <= SHOWN_FAILURES) begin
            $display("FAIL %s at %0.3f ns: outputs %b, expected %b (sample sample_early amplify amplify_g1 amplify_g4 preset), inputs phi1 %b phi1e %b phi2 %b range %b rst_n %b",
                     section, $realtime, seen, wanted, phi1, phi1e, phi2, range_sel, rst_n);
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
                end
                phi1 = value;
            end
            PHI1E: phi1e = value;
            PHI2: phi2 = value;
            RANGE: range_sel = value;
            RANGE_LATE: range_sel <= value;
            RESET: begin
                if (value === 1'b0) begin
                    gain4 = 1'b0;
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

    // Nominal cycle with one RANGE change
    task automatic range_cycle(input real time_ns, input integer rank, input integer kind, input logic value);
        add_phases(0.0);
        add_event(time_ns, rank, kind, value);
        run_cycle();
    endtask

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

    // RANGE change at a random time of a cycle, or on the PHI1 rise in either order
    task automatic add_random_range();
        integer choice;
        choice = random_below(8);
        case (choice)
            0: add_event(0.0, BEFORE_EDGE, RANGE, random_bit());
            1: add_event(0.0, AFTER_EDGE, RANGE_LATE, random_bit());
            2: add_event(1 + random_below(PHI1_FALL - 1), BEFORE_EDGE, RANGE, random_bit());
            3: add_event(PHI1_FALL + random_below(PHI2_RISE - PHI1_FALL + 1), BEFORE_EDGE, RANGE, random_bit());
            4: add_event(PHI2_RISE + random_below(PHI2_FALL - PHI2_RISE + 1), BEFORE_EDGE, RANGE, random_bit());
            5: add_event(PHI2_FALL + random_below(PERIOD - PHI2_FALL), BEFORE_EDGE, RANGE, random_bit());
            default: ;
        endcase
    endtask

    integer cycle;
    integer step;
    integer phase_in;
    integer phase_out;
    integer kind;
    real assert_times [0:3];
    real release_times [0:3];
    string phase_names [0:3];

    initial begin
        // Reset from power-up
        // RST_N falls 1 ns in, once the register's process waits for its edge. The register is
        // unknown until then, which no output shows while PHI2 is low.
        section = "power-up reset";
        phi1 = 1'b0;
        phi1e = 1'b0;
        phi2 = 1'b0;
        range_sel = 1'b1;
        rst_n = 1'b1;
        gain4 = 1'bx;
        advance_to(1.0);
        apply(RESET, 1'b0);
        advance_to(100.0);

        // Phase cycles held in reset, RANGE high
        nominal_cycle();
        add_phases(0.0);
        add_event(700.0, BEFORE_EDGE, RESET, 1'b1);
        run_cycle();

        // RANGE taken at the PHI1 rise, then gain 4 in this cycle's PHI2
        section = "RANGE high before the edge";
        nominal_cycle();

        // RANGE changed during PHI1 high takes effect at the next PHI1 rise
        section = "RANGE low during PHI1 high";
        range_cycle(200.0, BEFORE_EDGE, RANGE, 1'b0);
        nominal_cycle();
        section = "RANGE high during PHI1 high";
        range_cycle(200.0, BEFORE_EDGE, RANGE, 1'b1);
        nominal_cycle();

        // Between PHI1 and PHI2
        section = "RANGE low between phases";
        range_cycle(487.0, BEFORE_EDGE, RANGE, 1'b0);
        nominal_cycle();
        section = "RANGE high between phases";
        range_cycle(487.0, BEFORE_EDGE, RANGE, 1'b1);
        nominal_cycle();

        // During PHI2 high
        section = "RANGE low during PHI2 high";
        range_cycle(700.0, BEFORE_EDGE, RANGE, 1'b0);
        nominal_cycle();
        section = "RANGE high during PHI2 high";
        range_cycle(700.0, BEFORE_EDGE, RANGE, 1'b1);
        nominal_cycle();

        // After PHI2 falls
        section = "RANGE low after PHI2";
        range_cycle(997.0, BEFORE_EDGE, RANGE, 1'b0);
        nominal_cycle();
        section = "RANGE high after PHI2";
        range_cycle(997.0, BEFORE_EDGE, RANGE, 1'b1);
        nominal_cycle();

        // Exactly on the PHI1 rise
        // Within one time step the outcome follows the order of the statements. A blocking RANGE
        // change made before the PHI1 rise is there when the register's process runs, so the
        // register takes the new RANGE in this cycle. A nonblocking change made at the edge lands
        // after that process, so the register keeps the old RANGE until the next rise. A blocking
        // change after the rise would be a race in the language and is never driven.
        section = "RANGE low exactly on the edge, before it";
        range_cycle(0.0, BEFORE_EDGE, RANGE, 1'b0);
        section = "RANGE high exactly on the edge, before it";
        range_cycle(0.0, BEFORE_EDGE, RANGE, 1'b1);
        section = "RANGE low exactly on the edge, after it";
        range_cycle(0.0, AFTER_EDGE, RANGE_LATE, 1'b0);
        nominal_cycle();
        section = "RANGE high exactly on the edge, after it";
        range_cycle(0.0, BEFORE_EDGE, RANGE, 1'b0);
        range_cycle(0.0, AFTER_EDGE, RANGE_LATE, 1'b1);
        nominal_cycle();

        // PHI1E rise apart from the PHI1 rise
        // RANGE changes between the two rises, so a register on PHI1E takes the other value.
        section = "PHI1E rising 2 ns early";
        add_phases(2.0);
        add_event(1.0, BEFORE_EDGE, RANGE, 1'b0);
        run_cycle();
        nominal_cycle();
        section = "PHI1E rising 2 ns late";
        add_phases(-2.0);
        add_event(1.0, BEFORE_EDGE, RANGE, 1'b1);
        run_cycle();
        nominal_cycle();

        // RST_N asserted in each phase and released in each phase of the next cycle
        // RANGE stays high, so a PHI1 rise inside the reset must leave gain 1.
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
        for (phase_in = 0; phase_in < 4; phase_in = phase_in + 1) begin
            for (phase_out = 0; phase_out < 4; phase_out = phase_out + 1) begin
                section = {"RST_N asserted in ", phase_names[phase_in], ", released in ", phase_names[phase_out]};
                range_cycle(0.0, BEFORE_EDGE, RANGE, 1'b1);
                add_phases(0.0);
                add_event(assert_times[phase_in], BEFORE_EDGE, RESET, 1'b0);
                run_cycle();
                add_phases(0.0);
                add_event(release_times[phase_out], BEFORE_EDGE, RESET, 1'b1);
                run_cycle();
                nominal_cycle();
            end
        end

        // Short RST_N pulses inside one phase, from gain 4
        for (phase_in = 0; phase_in < 4; phase_in = phase_in + 1) begin
            section = {"RST_N pulse in ", phase_names[phase_in]};
            range_cycle(0.0, BEFORE_EDGE, RANGE, 1'b1);
            add_phases(0.0);
            add_event(assert_times[phase_in], BEFORE_EDGE, RESET, 1'b0);
            add_event(assert_times[phase_in] + 1.0, BEFORE_EDGE, RESET, 1'b1);
            run_cycle();
            nominal_cycle();
        end

        // Seeded random cycles
        // Each cycle may move the PHI1E rise, change RANGE at a random time or on the edge, and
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
        // Now and then RANGE and PHI1 change in one time step, RANGE first.
        section = "random toggles";
        for (step = 0; step < RANDOM_TOGGLES; step = step + 1) begin
            kind = random_below(7);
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
                default: begin
                    apply(PHI1, !phi1);
                    apply(RANGE_LATE, !range_sel);
                end
            endcase
            advance_to($realtime + 1.0 + random_below(20));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
