`timescale 1ns / 1fs

// Self-checking testbench of lunro_logic on the rings of the real-number model
module logic_tb;

    localparam realtime CLOCK_PERIOD = 500.0;
    localparam real     LSB_VOLTS = 0.015;
    localparam int      CODE_MIN = -16;
    localparam int      CODE_MAX = 15;
    localparam int      LEVEL_CODES = 8;
    localparam int      STEP_CODES = 4;
    localparam int      OVERRANGE_CODES = 10;
    localparam realtime WATCHDOG = 1.0e6;

    // The sum of n codes misses the ring phase difference by under 1.5 LSB
    // (a count of phase at each end of each ring, and the carry), so the mean
    // of 8 codes lies within 0.19 LSB of dV / 15 mV.
    localparam real MEAN_TOLERANCE = 0.25;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       EN;
    real        dv = 0.0;
    real        vdda = 1.8;
    logic       ring_a;
    logic       ring_b;
    logic       run_a = 1'b1;
    logic       run_b = 1'b1;
    logic       CKA;
    logic       CKB;
    logic [4:0] CODE;
    logic       VALID;

    lunro_model model (.DV(dv), .VDDA(vdda), .EN(EN), .CKA(ring_a), .CKB(ring_b));

    // Ring gates for the stall case
    assign CKA = ring_a & run_a;
    assign CKB = ring_b & run_b;

    lunro_logic dut (
        .CLK  (CLK),
        .RST_N(RST_N),
        .EN   (EN),
        .CKA  (CKA),
        .CKB  (CKB),
        .CODE (CODE),
        .VALID(VALID)
    );

    // CLK rises at 250 ns + k * 500 ns
    always #(CLOCK_PERIOD / 2.0) CLK = ~CLK;

    function automatic int ideal_code(input real volts);
        int code;
        code = int'(volts / LSB_VOLTS);
        if (code > CODE_MAX)
            code = CODE_MAX;
        if (code < CODE_MIN)
            code = CODE_MIN;
        return code;
    endfunction

    function automatic int distance(input int a, input int b);
        return a > b ? a - b : b - a;
    endfunction

    // Ideal codes over each sample
    // A code leaves on the fall after its sample closes, so the range of
    // ideal codes that dV took during the sample is kept until then.
    int rises = 0;
    int open_low = 0;
    int open_high = 0;
    int closed_low = 0;
    int closed_high = 0;

    always @(posedge CLK) begin
        rises++;
        closed_low = open_low;
        closed_high = open_high;
        open_low = ideal_code(dv);
        open_high = open_low;
    end

    always @(dv) begin
        if (ideal_code(dv) < open_low)
            open_low = ideal_code(dv);
        if (ideal_code(dv) > open_high)
            open_high = ideal_code(dv);
    end

    // Every code with VALID high, and VALID while EN or RST_N is low
    bit    released = 1'b0;
    int    valid_codes = 0;
    int    bad_codes = 0;
    string first_bad = "";
    string case_first_bad = "";

    function automatic void note_bad(input string what);
        bad_codes++;
        if (first_bad == "")
            first_bad = what;
        if (case_first_bad == "")
            case_first_bad = what;
    endfunction

    always @(negedge CLK) begin : judge
        int code;
        #1;
        if (released && VALID !== 1'b0 && (EN !== 1'b1 || RST_N !== 1'b1)) begin
            note_bad($sformatf("VALID %b with EN %b and RST_N %b at %.0f ns", VALID, EN, RST_N,
                               $realtime));
        end else if (released && VALID === 1'b1) begin
            code = $signed(CODE);
            valid_codes++;
            if ($isunknown(CODE) || code < closed_low - 1 || code > closed_high + 1)
                note_bad($sformatf("%0d at %.0f ns against %0d..%0d", code, $realtime, closed_low,
                                   closed_high));
        end
    end

    // Unknown outputs after the first reset release
    // Icarus 13 takes $isunknown of any concatenation as true, so each output
    // is tested on its own.
    int unknown_outputs = 0;

    function automatic bit outputs_unknown();
        return $isunknown(CODE) || $isunknown(VALID);
    endfunction

    always @(CODE or VALID)
        if (released && outputs_unknown())
            unknown_outputs++;

    task automatic release_first_reset;
        RST_N = 1'b1;
        released = 1'b1;
        if (outputs_unknown())
            unknown_outputs++;
    endtask

    // Bookkeeping
    int passed = 0;
    int failed = 0;
    int case_bad_mark;
    int case_unknown_mark;

    task automatic begin_case;
        case_bad_mark = bad_codes;
        case_unknown_mark = unknown_outputs;
        case_first_bad = "";
    endtask

    task automatic report(input string name, input bit ok, input string detail);
        if (ok)
            passed++;
        else
            failed++;
        $display("case %s: %s %s", name, ok ? "PASS" : "FAIL", detail);
    endtask

    // Folds in the monitors' findings during the case
    task automatic end_case(input string name, input bit ok, input string detail);
        int bad;
        int unknown;
        bad = bad_codes - case_bad_mark;
        unknown = unknown_outputs - case_unknown_mark;
        if (bad != 0) begin
            ok = 1'b0;
            detail = {detail, $sformatf("; %0d bad VALID or code, first %s", bad, case_first_bad)};
        end
        if (unknown != 0) begin
            ok = 1'b0;
            detail = {detail, $sformatf("; %0d unknown outputs", unknown)};
        end
        report(name, ok, detail);
    endtask

    // Stimulus
    task automatic read_code(output int code, output logic valid, output bit known);
        @(negedge CLK);
        #1;
        code = $signed(CODE);
        valid = VALID;
        known = !outputs_unknown();
    endtask

    task automatic skip_codes(input int count);
        int   code;
        logic valid;
        bit   known;
        repeat (count) read_code(code, valid, known);
    endtask

    // Reads count codes, each within 1 LSB of the ideal with VALID high
    task automatic expect_codes(input int count, inout bit ok, inout string seen, inout int sum);
        int   code;
        logic valid;
        bit   known;
        repeat (count) begin
            read_code(code, valid, known);
            seen = {seen, $sformatf(" %0d/%b", code, valid)};
            if (!known || valid !== 1'b1 || distance(code, ideal_code(dv)) > 1)
                ok = 1'b0;
            sum += code;
        end
    endtask

    // Steps dV 100 ns before a CLK rise and returns the code of the sample
    // that spans the step
    task automatic step_to(input real volts, output int code, output logic valid, output bit known);
        @(negedge CLK);
        #150 dv = volts;
        read_code(code, valid, known);
    endtask

    // Call right after EN or RST_N rises. VALID must stay low until the fall
    // after the third CLK rise that follows, and be high on that fall.
    // After EN, VALID stays low for the first three codes. After a ring
    // restart with EN high, only the code of the sample that spans the restart
    // must be invalid, and VALID is back within three codes either way.
    task automatic expect_wake(inout bit ok, inout string seen, input int invalid = 3,
                               input string label = " wake");
        int   start;
        int   code;
        logic valid;
        bit   known;
        int   sum = 0;
        start = rises;
        seen = {seen, label};
        do begin
            read_code(code, valid, known);
            seen = {seen, $sformatf(" %0d/%b", code, valid)};
            if (!known || (rises - start < invalid && valid !== 1'b0))
                ok = 1'b0;
        end while (rises - start < 3);
        if (valid !== 1'b1)
            ok = 1'b0;
        seen = {seen, " then"};
        expect_codes(STEP_CODES, ok, seen, sum);
    endtask

    // Cases
    task automatic case_power_up;
        bit    ok = 1'b1;
        string seen = "";
        int    code;
        logic  valid;
        bit    known;

        begin_case;

        // Inputs leave X at 1 ns. An input held low from time zero gives the
        // asynchronous clears no edge, and VALID would stay X through reset.
        #1;
        RST_N = 1'b0;
        EN = 1'b0;
        #0.01;
        if (outputs_unknown() || CODE !== 5'd0 || VALID !== 1'b0)
            ok = 1'b0;
        seen = $sformatf("in reset %b/%b", CODE, VALID);
        #378.99 EN = 1'b1;
        read_code(code, valid, known);
        seen = {seen, $sformatf(" %0d/%b", code, valid)};
        if (!known || code != 0 || valid !== 1'b0)
            ok = 1'b0;
        #369 release_first_reset;
        expect_wake(ok, seen);
        end_case("power_up", ok, seen);
    endtask

    task automatic case_level(input string name, input real millivolts);
        bit    ok = 1'b1;
        string seen = "";
        int    code;
        logic  valid;
        bit    known;
        int    sum = 0;
        real   mean;
        real   target;

        begin_case;
        step_to(millivolts * 1.0e-3, code, valid, known);
        seen = $sformatf("ideal %0d, codes", ideal_code(dv));
        expect_codes(LEVEL_CODES, ok, seen, sum);
        mean = real'(sum) / LEVEL_CODES;
        target = dv / LSB_VOLTS;
        if (mean - target > MEAN_TOLERANCE || target - mean > MEAN_TOLERANCE)
            ok = 1'b0;
        seen = {seen, $sformatf(", mean %.3f against %.3f", mean, target)};
        end_case(name, ok, seen);
    endtask

    // Full-range steps. The code of the sample that spans a step is judged
    // only by the monitor, against the ideal codes on both sides.
    task automatic step_and_read(input int millivolts, inout bit ok, inout string seen);
        int   code;
        logic valid;
        bit   known;
        int   sum = 0;
        step_to(millivolts * 1.0e-3, code, valid, known);
        if (seen != "")
            seen = {seen, ", "};
        seen = {seen, $sformatf("%0d mV: (%0d/%b)", millivolts, code, valid)};
        if (!known || valid !== 1'b1)
            ok = 1'b0;
        expect_codes(STEP_CODES, ok, seen, sum);
    endtask

    task automatic case_step;
        bit    ok = 1'b1;
        string seen = "";

        begin_case;
        step_and_read(0, ok, seen);
        step_and_read(225, ok, seen);
        step_and_read(-240, ok, seen);
        step_and_read(120, ok, seen);
        step_and_read(-60, ok, seen);
        end_case("step", ok, seen);
    endtask

    // Rail codes exactly while over the range, and good codes from the first
    // full sample back inside it
    task automatic case_overrange(input string name, input int over_mv, input int back_mv);
        bit    ok = 1'b1;
        string seen = "";
        int    code;
        logic  valid;
        bit    known;
        int    sum = 0;
        int    rail;
        real   mean;
        real   target;

        begin_case;
        rail = over_mv > 0 ? CODE_MAX : CODE_MIN;
        step_to(over_mv * 1.0e-3, code, valid, known);
        seen = $sformatf("%0d mV:", over_mv);
        repeat (OVERRANGE_CODES) begin
            read_code(code, valid, known);
            seen = {seen, $sformatf(" %0d/%b", code, valid)};
            if (!known || valid !== 1'b1 || code != rail)
                ok = 1'b0;
        end
        step_to(back_mv * 1.0e-3, code, valid, known);
        seen = {seen, $sformatf(", %0d mV: (%0d/%b)", back_mv, code, valid)};
        expect_codes(LEVEL_CODES, ok, seen, sum);
        mean = real'(sum) / LEVEL_CODES;
        target = dv / LSB_VOLTS;
        if (mean - target > MEAN_TOLERANCE || target - mean > MEAN_TOLERANCE)
            ok = 1'b0;
        seen = {seen, $sformatf(", mean %.3f against %.3f", mean, target)};
        end_case(name, ok, seen);
    endtask

    // Rings gated into a sample and restarted 100 ns before a rise. Both rings
    // stop 100 ns in, where their partial sample stays under 32 counts; one ring
    // stops 5 ns in, under its own 8. A ring that stops later leaves that one
    // sample's code wrong with VALID high, and VALID falls from the next.
    task automatic case_stalled(input string name, input bit stall_a, input bit stall_b,
                                input realtime offset);
        bit    ok = 1'b1;
        string seen = "";
        int    code;
        logic  valid;
        bit    known;

        begin_case;
        step_to(0.120, code, valid, known);
        skip_codes(2);
        @(posedge CLK);
        #(offset);
        run_a = !stall_a;
        run_b = !stall_b;
        read_code(code, valid, known);
        seen = $sformatf("before (%0d/%b), stalled:", code, valid);
        repeat (6) begin
            read_code(code, valid, known);
            seen = {seen, $sformatf(" %0d/%b", code, valid)};
            if (!known || valid !== 1'b0)
                ok = 1'b0;
        end
        @(negedge CLK);
        #150;
        run_a = 1'b1;
        run_b = 1'b1;
        seen = {seen, ", restarted"};
        if (stall_a && stall_b)
            expect_wake(ok, seen);
        else
            expect_wake(ok, seen, 2, " restart");
        end_case(name, ok, seen);
    endtask

    // EN low pulse from offset after a CLK rise. VALID must drop with EN.
    task automatic en_low(input realtime offset, input realtime width, inout bit ok,
                          inout string seen);
        logic valid_before;
        @(posedge CLK);
        #(offset) valid_before = VALID;
        EN = 1'b0;
        #0.01;
        seen = {seen, $sformatf("VALID %b then %b", valid_before, VALID)};
        if (valid_before !== 1'b1 || VALID !== 1'b0)
            ok = 1'b0;
        #(width - 0.01) EN = 1'b1;
        expect_wake(ok, seen);
    endtask

    task automatic case_en(input string name, input int millivolts, input realtime offset,
                           input realtime width);
        bit    ok = 1'b1;
        string seen = "";
        int    code;
        logic  valid;
        bit    known;

        begin_case;
        step_to(millivolts * 1.0e-3, code, valid, known);
        skip_codes(2);
        en_low(offset, width, ok, seen);
        end_case(name, ok, seen);
    endtask

    task automatic case_reset;
        bit    ok = 1'b1;
        string seen = "";
        int    code;
        logic  valid;
        bit    known;
        logic  valid_before;

        begin_case;
        step_to(0.060, code, valid, known);
        skip_codes(2);
        @(posedge CLK);
        #120 valid_before = VALID;
        RST_N = 1'b0;
        #0.01;
        seen = $sformatf("VALID %b, in reset %b/%b", valid_before, CODE, VALID);
        if (valid_before !== 1'b1 || outputs_unknown() || CODE !== 5'd0 || VALID !== 1'b0)
            ok = 1'b0;
        read_code(code, valid, known);
        seen = {seen, $sformatf(" %0d/%b", code, valid)};
        if (!known || code != 0 || valid !== 1'b0)
            ok = 1'b0;
        @(posedge CLK);
        #120 RST_N = 1'b1;
        expect_wake(ok, seen);
        end_case("reset_mid_run", ok, seen);
    endtask

    initial begin
        #(WATCHDOG);
        $fatal(1, "logic_tb: still running at %.0f ns", $realtime);
    end

    initial begin
        case_power_up;
        case_level("code_-240mV", -240.0);
        case_level("code_-180mV", -180.0);
        case_level("code_-120mV", -120.0);
        case_level("code_-60mV", -60.0);
        case_level("code_0mV", 0.0);
        case_level("code_60mV", 60.0);
        case_level("code_120mV", 120.0);
        case_level("code_180mV", 180.0);
        case_level("code_225mV", 225.0);
        case_level("code_-30mV", -30.0);
        case_level("code_30mV", 30.0);

        // Inputs between codes, where the codes must alternate about dV / 15 mV
        case_level("fraction_7.5mV", 7.5);
        case_level("fraction_-22.5mV", -22.5);
        case_level("fraction_100mV", 100.0);
        case_step;
        case_overrange("overrange_high", 300, 60);
        case_overrange("overrange_low", -300, -60);
        case_stalled("stalled_rings", 1'b1, 1'b1, 100.0);
        case_stalled("stalled_ring_a", 1'b1, 1'b0, 5.0);
        case_stalled("stalled_ring_b", 1'b0, 1'b1, 5.0);
        case_en("en_mid_sample", -120, 120.0, 1500.0);
        case_en("en_pulse_100ns", 180, 300.0, 100.0);
        case_en("en_glitch_1ns", -180, 120.0, 1.0);
        case_reset;

        if (first_bad != "")
            first_bad = {", first ", first_bad};
        report("valid_codes", bad_codes == 0 && valid_codes > 0,
               $sformatf("%0d bad of %0d codes with VALID high%s", bad_codes, valid_codes,
                         first_bad));
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of run");
        $finish(0);
    end

endmodule
