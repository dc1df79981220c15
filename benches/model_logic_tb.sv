`timescale 1ns / 1fs

// The model driving the conversion logic: the codes at each level of a file,
// or a long record of codes at one level with ripple on VDDA
module model_logic_tb;

    localparam real SAMPLE_NS = 500.0;
    localparam real RIPPLE_STEP_NS = 5.0;
    localparam real PI = 3.14159265358979;

    real dv;
    real vdda;
    real vdda_mean;
    real ripple_volts;
    real ripple_hz;
    logic clk;
    logic rst_n;
    logic en;
    logic cka;
    logic ckb;
    logic [4:0] code;
    logic valid;

    lunro_model model (.DV(dv), .VDDA(vdda), .EN(en), .CKA(cka), .CKB(ckb));
    lunro_logic logic_under_test (
        .CLK(clk), .RST_N(rst_n), .EN(en), .CKA(cka), .CKB(ckb), .CODE(code), .VALID(valid));

    // sample clock, rising at 250 ns
    initial begin
        clk = 1'b0;
        #(SAMPLE_NS / 2);
        forever begin
            clk = 1'b1;
            #(SAMPLE_NS / 2);
            clk = 1'b0;
            #(SAMPLE_NS / 2);
        end
    end

    // supply ripple
    initial begin
        ripple_volts = 0.0;
        ripple_hz = 0.0;
        #0;
        forever begin
            vdda = vdda_mean + ripple_volts / 2.0 * $sin(2.0 * PI * ripple_hz * $realtime * 1e-9);
            #(RIPPLE_STEP_NS);
        end
    end

    function automatic integer signed_code(input logic [4:0] value);
        return value[4] ? integer'(value) - 32 : integer'(value);
    endfunction

    // next code, read 1 ns after the CLK fall that writes it
    task automatic next_code(output integer value);
        @(negedge clk);
        #1;
        if (!valid)
            $fatal(1, "model_logic_tb: VALID low at %0t", $realtime);
        value = signed_code(code);
    endtask

    initial begin : run
        string text;
        string levels_path;
        integer fd;
        integer status;
        integer samples;
        integer value;
        integer index;
        real level_mv;
        real ripple_mv;

        if (!$value$plusargs("vdda=%s", text) || $sscanf(text, "%f", vdda_mean) != 1)
            $fatal(1, "model_logic_tb: no +vdda=VOLTS");
        vdda = vdda_mean;
        dv = 0.0;
        en = 1'b0;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        en = 1'b1;
        repeat (4) @(negedge clk);

        if ($value$plusargs("levels=%s", levels_path)) begin
            if (!$value$plusargs("samples=%d", samples) || samples < 1)
                $fatal(1, "model_logic_tb: no +samples=N");
            fd = $fopen(levels_path, "r");
            if (fd == 0)
                $fatal(1, "model_logic_tb: cannot open %s", levels_path);
            while (!$feof(fd)) begin
                status = $fscanf(fd, "%f\n", level_mv);
                if (status == 1) begin
                    // the step lands 100 ns before a CLK rise, and that sample is dropped
                    @(posedge clk);
                    #(SAMPLE_NS - 100.0);
                    dv = level_mv * 1e-3;
                    @(negedge clk);
                    $write("level_mv = %0.3f codes =", level_mv);
                    repeat (samples) begin
                        next_code(value);
                        $write(" %0d", value);
                    end
                    $write("\n");
                end else if (status != -1) begin
                    $fatal(1, "model_logic_tb: unreadable line in %s", levels_path);
                end
            end
            $fclose(fd);
        end else if ($value$plusargs("record_samples=%d", samples)) begin
            if (!$value$plusargs("level_mv=%s", text) || $sscanf(text, "%f", level_mv) != 1)
                $fatal(1, "model_logic_tb: no +level_mv=MV");
            if ($value$plusargs("ripple_mv=%s", text) && $sscanf(text, "%f", ripple_mv) == 1)
                ripple_volts = ripple_mv * 1e-3;
            if ($value$plusargs("ripple_hz=%s", text) && $sscanf(text, "%f", ripple_hz) != 1)
                $fatal(1, "model_logic_tb: +ripple_hz=%s is not a number", text);
            dv = level_mv * 1e-3;
            repeat (2) @(negedge clk);
            for (index = 0; index < samples; index = index + 1) begin
                next_code(value);
                $display("sample = %0d vdda = %0.5f code = %0d", index, vdda, value);
            end
        end else begin
            $fatal(1, "model_logic_tb: give +levels=FILE or +record_samples=N");
        end
        $finish;
    end

endmodule
