// Code-record bench of the Olistep model: plays a list of codes and writes the settled outputs.
module olistep_model_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 2.5;          // 400 MHz
    localparam real TRANSFER_TOLERANCE = 1.0e-6;  // volts

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic [7:0] d = 8'd0;
    real        outp, outn;

    olistep_model dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .d(d), .outp(outp), .outn(outn)
    );

    always #(PERIOD / 2) clk = ~clk;

    int  codes [$];
    int  hold = 1;
    bit  check = 1'b0;
    int  errors = 0;
    int  out_file;
    real samples_p [$];
    real samples_n [$];
    bit  wave_done = 1'b1;

    // CONTINUOUS RECORD
    // OUTP - OUTN every model step from the edge that presents code index first to the end of the list.
    // The list must hold whole sine periods from there, so the record is whole periods too.
    task automatic record_wave(input string path, input int first);
        int file, points;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "olistep_model_tb: cannot write %s", path);
        points = $rtoi((codes.size() - first) * hold * PERIOD / dut.STEP_NS + 0.5);
        for (int point = 0; point <= points; point++) begin
            $fdisplay(file, "%.3f %.12e", $realtime, dut.differential_at($realtime));
            if (point < points)
                #(dut.STEP_NS);
        end
        $fclose(file);
    endtask

    task automatic fail(input string what);
        errors++;
        if (errors <= 10)
            $display("model error: %s", what);
    endtask

    task automatic read_codes();
        string path, line, extra;
        int file, code, fields, number;
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "olistep_model_tb: no +codes=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "olistep_model_tb: cannot open %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            extra = "";
            fields = $sscanf(line, "%d %s", code, extra);
            if (fields <= 0)
                continue;
            if (fields != 1 || code < 0 || code > 255)
                $fatal(1, "olistep_model_tb: %s:%0d: not a code from 0 to 255", path, number);
            codes.push_back(code);
        end
        $fclose(file);
        if (codes.size() == 0)
            $fatal(1, "olistep_model_tb: %s holds no code", path);
    endtask

    initial begin
        string out_path, wave_path;
        realtime release_time;
        int index, wave_from;

        read_codes();
        void'($value$plusargs("hold=%d", hold));
        check = $test$plusargs("check");
        if (hold < 1)
            $fatal(1, "olistep_model_tb: hold must be at least one period");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "olistep_model_tb: no +out=FILE");
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave_done = 1'b0;
            if (!$value$plusargs("wave_from=%d", wave_from))
                wave_from = 0;
            if (wave_from < 0 || wave_from >= codes.size())
                $fatal(1, "olistep_model_tb: wave_from %0d lies outside the %0d codes", wave_from, codes.size());
        end

        // POWER-DOWN
        wait (dut.loaded);
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        if (outp != dut.vdda_v || outn != dut.vdda_v)
            fail($sformatf("outputs at %g and %g V in power-down, not at VDDA", outp, outn));

        // WAKE-UP
        @(negedge clk);
        pd = 1'b0;
        release_time = $realtime;
        #(0.9 * dut.wake_s * 1.0e9);
        if (outp != dut.vdda_v || outn != dut.vdda_v)
            fail($sformatf("outputs moved before wake_s had passed (%g and %g V)", outp, outn));
        wait (dut.awake);
        if ($realtime - release_time < dut.wake_s * 1.0e9 - 0.001)
            fail("awake before wake_s had passed");

        // CODE RECORD
        // Each falling edge first takes a sample, before the retimers move, then may present the next
        // code. The retimers pass a code on two falling edges later, and the sample hold periods after
        // that closes it.
        for (int edge_count = 0; edge_count < codes.size() * hold + 3; edge_count++) begin
            @(negedge clk);
            samples_p.push_back(outp);
            samples_n.push_back(outn);
            if (edge_count % hold == 0 && edge_count / hold < codes.size())
                d = 8'(codes[edge_count / hold]);
            if (!wave_done && edge_count == wave_from * hold)
                fork
                    begin
                        record_wave(wave_path, wave_from);
                        wave_done = 1'b1;
                    end
                join_none
        end
        wait (wave_done);

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "olistep_model_tb: cannot write %s", out_path);
        foreach (codes[k]) begin
            index = k * hold + 2 + hold;
            $fdisplay(out_file, "%0d %.12e %.12e", codes[k], samples_p[index], samples_n[index]);
            if (check) begin
                if ((samples_p[index] - dut.transfer_p(codes[k])) > TRANSFER_TOLERANCE
                    || (dut.transfer_p(codes[k]) - samples_p[index]) > TRANSFER_TOLERANCE
                    || (samples_n[index] - dut.transfer_n(codes[k])) > TRANSFER_TOLERANCE
                    || (dut.transfer_n(codes[k]) - samples_n[index]) > TRANSFER_TOLERANCE)
                    fail($sformatf("code %0d at %.6f and %.6f V against the transfer %.6f and %.6f V",
                                   codes[k], samples_p[index], samples_n[index],
                                   dut.transfer_p(codes[k]), dut.transfer_n(codes[k])));
            end
        end
        $fclose(out_file);

        // POWER-DOWN AGAIN
        pd = 1'b1;
        #(20.0 * dut.tau_s * 1.0e9 + PERIOD);
        if (outp - dut.vdda_v > 1.0e-6 || dut.vdda_v - outp > 1.0e-6)
            fail($sformatf("OUTP at %g V after power-down, not at VDDA", outp));

        $display("codes = %0d", codes.size());
        $display("model errors = %0d", errors);
        if (errors == 0)
            $display("MODEL PASS");
        else
            $display("MODEL FAIL");
        $finish(0);
    end

endmodule
