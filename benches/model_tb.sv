`timescale 1ns / 1fs

// The model's exact mean code over a number of 500 ns samples at each input
// level of a file, and the mean of its counted edges beside it
module model_tb;

    localparam real SAMPLE_NS = 500.0;

    real dv;
    real vdda;
    logic en;
    logic cka;
    logic ckb;
    integer edges_a;
    integer edges_b;

    lunro_model model (.DV(dv), .VDDA(vdda), .EN(en), .CKA(cka), .CKB(ckb));

    always @(posedge cka) edges_a = edges_a + 1;
    always @(posedge ckb) edges_b = edges_b + 1;

    initial begin : run
        string levels_path;
        string vdda_text;
        integer windows;
        integer fd;
        integer status;
        real level_mv;
        real start_a;
        real start_b;
        integer count_a;
        integer count_b;
        integer levels;
        edges_a = 0;
        edges_b = 0;
        if (!$value$plusargs("levels=%s", levels_path))
            $fatal(1, "model_tb: no +levels=FILE");
        if (!$value$plusargs("vdda=%s", vdda_text))
            $fatal(1, "model_tb: no +vdda=VOLTS");
        if ($sscanf(vdda_text, "%f", vdda) != 1)
            $fatal(1, "model_tb: +vdda=%s is not a number", vdda_text);
        if (!$value$plusargs("windows=%d", windows) || windows < 1)
            $fatal(1, "model_tb: no +windows=N");
        fd = $fopen(levels_path, "r");
        if (fd == 0)
            $fatal(1, "model_tb: cannot open %s", levels_path);
        dv = 0.0;
        en = 1'b1;
        // one sample for the rings to leave their reset phase
        #(SAMPLE_NS);
        levels = 0;
        while (!$feof(fd)) begin
            status = $fscanf(fd, "%f\n", level_mv);
            if (status == 1) begin
                dv = level_mv * 1e-3;
                #0;
                start_a = model.phase_a();
                start_b = model.phase_b();
                count_a = edges_a;
                count_b = edges_b;
                #(windows * SAMPLE_NS);
                $display("level_mv = %0.3f mean_code = %0.6f counted_code = %0.6f",
                         level_mv,
                         (model.phase_a() - start_a - (model.phase_b() - start_b)) / 2.0 / windows,
                         ((edges_a - count_a) - (edges_b - count_b)) / 2.0 / windows);
                levels = levels + 1;
            end else if (status != -1) begin
                $fatal(1, "model_tb: unreadable line in %s", levels_path);
            end
        end
        $fclose(fd);
        if (levels == 0)
            $fatal(1, "model_tb: no levels in %s", levels_path);
        $finish;
    end

endmodule
