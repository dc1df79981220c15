`timescale 1ns / 1fs

// Self-checking testbench of lunro_logic with ideal ring clocks
module lunro_logic_tb;

    localparam realtime CLOCK_PERIOD = 500.0;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       EN = 1'b1;
    logic       CKA = 1'b0;
    logic       CKB = 1'b0;
    logic [4:0] CODE;
    logic       VALID;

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

    // Ring clocks
    // Rates are in ring periods per CLK period, and zero stalls the ring. A new
    // rate takes effect from the next ring edge, as in a real ring.
    real rate_a = 0.0;
    real rate_b = 0.0;

    always begin
        wait (rate_a > 0.0);
        #(CLOCK_PERIOD / rate_a / 2.0) CKA = ~CKA;
    end

    always begin
        wait (rate_b > 0.0);
        #(CLOCK_PERIOD / rate_b / 2.0) CKB = ~CKB;
    end

    // Stimulus sanity
    // A ring edge on the same instant as a CLK rise makes the capture a race
    // of the simulator, so we count every such tie.
    realtime last_ring_edge = -1.0e6;
    realtime last_clock_rise = -1.0e6;
    int      edge_ties = 0;

    always @(posedge CKA or posedge CKB) begin
        last_ring_edge = $realtime;
        if ($realtime == last_clock_rise) begin
            edge_ties++;
            $display("tie at %t", $realtime);
        end
    end

    always @(posedge CLK) begin
        last_clock_rise = $realtime;
        if ($realtime == last_ring_edge) begin
            edge_ties++;
            $display("tie at %t", $realtime);
        end
    end

    // Unknown outputs at every fall once reset has been applied
    bit reset_seen = 1'b0;
    int unknown_falls = 0;
    int checked_falls = 0;

    function automatic bit outputs_known();
        return !($isunknown(CODE) || $isunknown(VALID));
    endfunction

    always @(negedge CLK)
        if (reset_seen) begin
            #0.1;
            checked_falls++;
            if (!outputs_known())
                unknown_falls++;
        end

    // Bookkeeping
    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok)
            passed++;
        else
            failed++;
        $display("case %s: %s  %s", name, ok ? "PASS" : "FAIL", detail);
    endtask

    task automatic set_rates(input real a, input real b);
        rate_a = a;
        rate_b = b;
    endtask

    // Each call returns the code that leaves on the next CLK fall
    task automatic read_code(output int code, output logic valid, output bit known);
        @(negedge CLK);
        #1;
        code  = $signed(CODE);
        valid = VALID;
        known = outputs_known();
    endtask

    task automatic skip_codes(input int count);
        int   code;
        logic valid;
        bit   known;
        repeat (count) read_code(code, valid, known);
    endtask

    // Reads count codes and checks each against the expected code and VALID
    task automatic expect_codes(input int count, input int expected, input logic expected_valid,
                                inout bit ok, inout string seen);
        int   code;
        logic valid;
        bit   known;
        repeat (count) begin
            read_code(code, valid, known);
            seen = $sformatf("%s %0d/%b", seen, code, valid);
            if (!known || code != expected || valid !== expected_valid)
                ok = 1'b0;
        end
    endtask

    // Reads one code for each character of pattern and checks VALID against
    // it, where "-" takes either level
    task automatic expect_valid(input string pattern, inout bit ok, inout string seen);
        int   code;
        logic valid;
        bit   known;
        for (int i = 0; i < pattern.len(); i++) begin
            read_code(code, valid, known);
            seen = {seen, $sformatf(" %0d/%b", code, valid)};
            if (!known)
                ok = 1'b0;
            if (pattern[i] == "0" && valid !== 1'b0)
                ok = 1'b0;
            if (pattern[i] == "1" && valid !== 1'b1)
                ok = 1'b0;
        end
    endtask

    // Cases
    task automatic case_reset;
        bit    ok = 1'b1;
        string seen = "";
        int    code;
        logic  valid;
        bit    known;

        // Power-up reset with the rings running and EN already high
        #1.234 rate_a = 48.0;
        #2.468 rate_b = 48.0;
        #1 RST_N = 1'b0;
        reset_seen = 1'b1;
        repeat (2) begin
            read_code(code, valid, known);
            seen = {seen, $sformatf(" %0d/%b", code, valid)};
            if (!known || code != 0 || valid !== 1'b0)
                ok = 1'b0;
        end
        #99 RST_N = 1'b1;

        // Release acts as a wake-up, so VALID follows three codes later
        seen = {seen, " |"};
        expect_valid("001111", ok, seen);

        // Reset again while converting
        set_rates(60.0, 40.0);
        skip_codes(3);
        @(posedge CLK);
        #120 RST_N = 1'b0;
        #200 RST_N = 1'b1;
        seen = {seen, " |"};
        expect_valid("001111", ok, seen);
        expect_codes(2, 10, 1'b1, ok, seen);
        report("reset_known_outputs", ok, seen);
    endtask

    task automatic case_sign;
        bit    ok = 1'b1;
        string seen = "";

        set_rates(52.0, 48.0);
        skip_codes(2);
        seen = "fA>fB:";
        expect_codes(4, 2, 1'b1, ok, seen);

        set_rates(48.0, 52.0);
        skip_codes(2);
        seen = {seen, "  fA<fB:"};
        expect_codes(4, -2, 1'b1, ok, seen);
        report("sign", ok, seen);
    endtask

    // Step 100 ns before a CLK rise, drop the code of the sample that spans it
    task automatic step_to(input real a, input real b, input int expected,
                           inout bit ok, inout string seen);
        @(negedge CLK);
        #150 set_rates(a, b);
        skip_codes(1);
        expect_codes(4, expected, 1'b1, ok, seen);
    endtask

    task automatic case_step;
        bit    ok = 1'b1;
        string seen = "";

        set_rates(48.0, 48.0);
        skip_codes(2);
        seen = "before:";
        expect_codes(2, 0, 1'b1, ok, seen);
        seen = {seen, "  up:"};
        step_to(60.0, 40.0, 10, ok, seen);
        seen = {seen, "  down:"};
        step_to(40.0, 60.0, -10, ok, seen);
        seen = {seen, "  small:"};
        step_to(49.0, 47.0, 1, ok, seen);
        report("step_response", ok, seen);
    endtask

    task automatic case_saturation;
        bit    ok = 1'b1;
        string seen = "";

        set_rates(150.0, 10.0);
        skip_codes(2);
        seen = "dA=150,dB=10:";
        expect_codes(6, 15, 1'b1, ok, seen);

        set_rates(10.0, 150.0);
        skip_codes(2);
        seen = {seen, "  dA=10,dB=150:"};
        expect_codes(6, -16, 1'b1, ok, seen);

        set_rates(150.0, 20.0);
        skip_codes(2);
        seen = {seen, "  dA=150,dB=20:"};
        expect_codes(4, 15, 1'b1, ok, seen);

        // Back in range, the code must follow at once
        set_rates(48.0, 48.0);
        skip_codes(1);
        seen = {seen, "  back:"};
        expect_codes(4, 0, 1'b1, ok, seen);
        report("saturation", ok, seen);
    endtask

    task automatic case_stalled;
        bit    ok = 1'b1;
        string seen = "";

        set_rates(0.0, 0.0);
        skip_codes(1);
        seen = "stalled:";
        expect_codes(8, 0, 1'b0, ok, seen);

        // Start about 100 ns before a rise, so the partial sample holds about
        // 20 counts. The odd offset keeps the 10 ns ring edges off the CLK rise.
        seen = {seen, "  late start:"};
        @(negedge CLK);
        #149.63 set_rates(50.0, 50.0);
        expect_valid("0011", ok, seen);
        report("stalled_rings", ok, seen);
    endtask

    task automatic case_threshold;
        bit    ok = 1'b1;
        string seen = "";

        set_rates(16.0, 15.0);
        skip_codes(2);
        seen = "sum 31:";
        expect_valid("0000", ok, seen);

        @(negedge CLK);
        #150 set_rates(16.0, 16.0);
        seen = {seen, "  sum 32:"};
        expect_valid("0-11", ok, seen);
        report("valid_threshold", ok, seen);
    endtask

    // Pulses EN low at offset after a CLK rise, checks that VALID drops at
    // once, and follows VALID from the next fall on
    task automatic en_pulse(input realtime offset, input realtime width, input string pattern,
                            inout bit ok, inout string seen);
        logic valid_before;

        @(posedge CLK);
        #(offset) valid_before = VALID;
        EN = 1'b0;
        #0.5;
        if (valid_before !== 1'b1 || VALID !== 1'b0)
            ok = 1'b0;
        seen = {seen, $sformatf(" VALID %b then %b:", valid_before, VALID)};
        #(width - 0.5) EN = 1'b1;
        expect_valid(pattern, ok, seen);
    endtask

    task automatic case_en_pulse;
        bit    ok = 1'b1;
        string seen = "";

        set_rates(48.0, 48.0);
        skip_codes(3);
        seen = "before rise:";
        expect_codes(2, 0, 1'b1, ok, seen);

        // Pulse ends before the fall, whose code is already blocked
        seen = {seen, "  before fall"};
        en_pulse(50.0, 100.0, "00011", ok, seen);

        // Pulse after the fall, whose code had VALID high
        seen = {seen, "  after fall"};
        en_pulse(300.0, 100.0, "00111", ok, seen);
        report("en_pulse_100ns", ok, seen);
    endtask

    task automatic case_en_glitch;
        bit    ok = 1'b1;
        string seen = "";

        set_rates(48.0, 48.0);
        skip_codes(4);
        en_pulse(120.0, 1.0, "00011", ok, seen);
        report("en_glitch_1ns", ok, seen);
    endtask

    // EN rises offset after a CLK rise, following a long power-down. The first
    // VALID code must leave on the fall after the third rise that follows EN.
    task automatic wake(input realtime offset, inout bit ok, inout string seen);
        realtime enable_time;
        realtime latency;
        int      code;
        logic    valid;
        bit      known;
        int      codes = 0;

        EN = 1'b0;
        skip_codes(4);
        @(posedge CLK);
        #(offset) EN = 1'b1;
        enable_time = $realtime;
        do begin
            read_code(code, valid, known);
            codes++;
        end while (valid !== 1'b1 && codes < 8);
        latency = $realtime - 1.0 - enable_time;
        seen = {seen, $sformatf(" first VALID %.0f ns after EN", latency)};
        if (valid !== 1'b1 || latency != 3.5 * CLOCK_PERIOD - offset)
            ok = 1'b0;
    endtask

    task automatic case_wake;
        bit    ok = 1'b1;
        string seen = "";

        set_rates(48.0, 48.0);
        skip_codes(2);
        seen = "EN 10 ns after a rise:";
        wake(10.0, ok, seen);
        seen = {seen, "  EN 10 ns before a rise:"};
        wake(490.0, ok, seen);
        report("wake_after_en", ok, seen);
    endtask

    // The sum of the codes may miss the ring difference by less than 1.5 LSB
    // over any run (one count of phase a ring plus the carry).
    task automatic mean_of(input real a, input real b, input int count,
                           inout bit ok, inout string seen);
        int   code;
        logic valid;
        bit   known;
        int   sum = 0;
        real  expected;
        real  mean;
        real  residue;

        set_rates(a, b);
        skip_codes(2);
        repeat (count) begin
            read_code(code, valid, known);
            if (!known || valid !== 1'b1)
                ok = 1'b0;
            sum += code;
        end
        expected = (a - b) / 2.0;
        mean = real'(sum) / count;
        residue = sum - expected * count;
        if (mean - expected > 0.5 || expected - mean > 0.5)
            ok = 1'b0;
        if (residue > 1.5 || residue < -1.5)
            ok = 1'b0;
        seen = {seen, $sformatf(" expected %.3f mean %.4f residue %.2f LSB;", expected, mean, residue)};
    endtask

    task automatic case_mean;
        bit    ok = 1'b1;
        string seen = "";

        mean_of(50.3, 45.0, 200, ok, seen);
        mean_of(45.0, 48.7, 200, ok, seen);
        mean_of(48.05, 48.0, 400, ok, seen);
        report("fractional_mean", ok, seen);
    endtask

    initial begin
        case_reset;
        case_sign;
        case_step;
        case_saturation;
        case_stalled;
        case_threshold;
        case_en_pulse;
        case_en_glitch;
        case_wake;
        case_mean;

        report("no_unknown_output", unknown_falls == 0 && checked_falls > 0,
               $sformatf("%0d unknown of %0d falls", unknown_falls, checked_falls));
        report("stimulus_clear_of_clk", edge_ties == 0,
               $sformatf("%0d ring edges on a CLK rise", edge_ties));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
