`timescale 1ns / 1fs

// Real-number model of the pair and its two rings. Each ring runs at the
// frequency below and its phase is integrated exactly between events, so CKA
// and CKB rise at each whole period, and phase_a() and phase_b() give the exact
// mean code over any window, free of counting residue.
//
//     x   = DV - offset_v
//     fc  = f0_hz * (1 + supply_per_v * (VDDA - 1.8 V))
//     fd  = kadc_hz_per_v * x + k3_hz_per_v3 * x^3
//     f_a = fc + fd / 2,  f_b = fc - fd / 2
//
// Both rings stop and hold their phase while EN is low; the wake-up transient
// is not modelled. The parameters come from the file named by
// +lunro_params=FILE, in the "name = value" lines that the model bench writes.
module lunro_model (
    input  real  DV,    // VFB - VREF, V
    input  real  VDDA,  // analog supply, V
    input  logic EN,
    output logic CKA,
    output logic CKB
);

    localparam real VDDA_NOMINAL = 1.8;
    // A scheduled edge lands within a femtosecond; a phase this close below
    // its boundary counts as on it.
    localparam real PHASE_EPSILON = 1e-6;

    real f0_hz;
    real supply_per_v;
    real kadc_hz_per_v;
    real offset_v;
    real k3_hz_per_v3;

    real phase_a_held;   // periods, at time_held
    real phase_b_held;
    real time_held;      // ns
    real freq_a;         // Hz, since time_held
    real freq_b;
    integer halves_a;    // half periods emitted
    integer halves_b;
    logic ready;

    // Parameters
    task automatic read_parameters;
        string path;
        string name;
        string line;
        real value;
        integer fd;
        integer found;
        found = 0;
        if (!$value$plusargs("lunro_params=%s", path))
            $fatal(1, "lunro_model: no +lunro_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "lunro_model: cannot open %s", path);
        while ($fgets(line, fd) != 0) begin
            if ($sscanf(line, "%s = %f", name, value) == 2) begin
                if (name == "f0_hz") begin
                    f0_hz = value; found = found | 1;
                end else if (name == "supply_per_v") begin
                    supply_per_v = value; found = found | 2;
                end else if (name == "kadc_hz_per_v") begin
                    kadc_hz_per_v = value; found = found | 4;
                end else if (name == "offset_v") begin
                    offset_v = value; found = found | 8;
                end else if (name == "k3_hz_per_v3") begin
                    k3_hz_per_v3 = value; found = found | 16;
                end
            end
        end
        $fclose(fd);
        if (found != 31)
            $fatal(1, "lunro_model: %s lacks a parameter (found mask %0d of 31)", path, found);
    endtask

    // Ring frequencies at the present inputs
    function automatic real centre_hz();
        return f0_hz * (1.0 + supply_per_v * (VDDA - VDDA_NOMINAL));
    endfunction

    function automatic real difference_hz();
        real x;
        x = DV - offset_v;
        return kadc_hz_per_v * x + k3_hz_per_v3 * x * x * x;
    endfunction

    function automatic real ring_hz(input real centre, input real half_difference);
        real f;
        f = centre + half_difference;
        return (EN === 1'b1 && f > 0.0) ? f : 0.0;
    endfunction

    // Exact phase now, in periods
    function automatic real phase_a();
        return phase_a_held + freq_a * ($realtime - time_held) * 1e-9;
    endfunction

    function automatic real phase_b();
        return phase_b_held + freq_b * ($realtime - time_held) * 1e-9;
    endfunction

    // Time to a ring's next half-period boundary, ns
    function automatic real to_next_half(input real phase, input integer halves, input real freq);
        if (freq <= 0.0)
            return 1e9;
        return ((halves + 1) / 2.0 - phase) / freq * 1e9;
    endfunction

    initial begin
        ready = 1'b0;
        read_parameters();
        phase_a_held = 0.0;
        phase_b_held = 0.0;
        time_held = $realtime;
        freq_a = 0.0;
        freq_b = 0.0;
        halves_a = 0;
        halves_b = 0;
        CKA = 1'b1;
        CKB = 1'b1;
        ready = 1'b1;
    end

    // Phase integration: hold the phases, emit any edge that is due, take the
    // new frequencies, and wait for the next edge or an input change.
    always begin : integrate
        real wait_ns;
        real centre;
        real half_difference;
        if (!ready)
            @(posedge ready);
        phase_a_held = phase_a();
        phase_b_held = phase_b();
        time_held = $realtime;
        if (phase_a_held >= (halves_a + 1) / 2.0 - PHASE_EPSILON) begin
            halves_a = halves_a + 1;
            CKA = ~CKA;
        end
        if (phase_b_held >= (halves_b + 1) / 2.0 - PHASE_EPSILON) begin
            halves_b = halves_b + 1;
            CKB = ~CKB;
        end
        centre = centre_hz();
        half_difference = difference_hz() / 2.0;
        freq_a = ring_hz(centre, half_difference);
        freq_b = ring_hz(centre, -half_difference);
        wait_ns = to_next_half(phase_a_held, halves_a, freq_a);
        if (to_next_half(phase_b_held, halves_b, freq_b) < wait_ns)
            wait_ns = to_next_half(phase_b_held, halves_b, freq_b);
        fork : waiting
            begin #(wait_ns) disable waiting; end
            begin @(DV or VDDA or EN) disable waiting; end
        join
    end

endmodule
