// Self-checking bench of the decoder inside the real-number model: codes, latency, levels and reset.
`timescale 1ns / 1ps

module olistep_logic_tb;

    localparam real PERIOD = 2.5;  // 400 MHz
    localparam real LEAD   = 0.01; // levels are read this long before the retimers' next edge
    localparam int  SEED   = 20517;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b1;
    logic [7:0] d = 'x;
    real        outp, outn;

    olistep_model model (
        .clk(clk), .rst_n(rst_n), .pd(pd), .d(d), .outp(outp), .outn(outn)
    );

    wire [14:0] therm = model.decoder.THERM;
    wire [3:0]  bin   = model.decoder.BIN;

    always #(PERIOD / 2) clk = ~clk;

    // WATCHDOG
    initial begin
        #40us;
        $display("LOGIC FAIL watchdog expired at %0t", $time);
        $finish(0);
    end

    // REFERENCE PIPELINE
    logic [7:0] stage1, stage2, retimed;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1 <= 8'd0;
            stage2 <= 8'd0;
        end else begin
            stage1 <= d;
            stage2 <= stage1;
        end
    end

    always @(negedge clk)
        retimed <= stage2;

    function automatic logic [14:0] therm_of(input logic [7:0] code);
        return 15'((16'd1 << code[7:4]) - 16'd1);
    endfunction

    // COUNTERS
    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;
    int levels = 0;
    bit reset_seen = 1'b0;  // set once reset has been asserted
    bit levels_on = 1'b0;   // set once the model is awake and settled
    bit seen [256];

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("  error at %0t: %s (THERM=%b BIN=%b)", $time, what, therm, bin);
    endtask

    // Each unknown output bit counts once at every check after reset.
    task automatic count_unknowns();
        logic [18:0] outputs = {bin, therm};
        for (int k = 0; k < 19; k++)
            if ($isunknown(outputs[k])) begin
                reset_unknowns++;
                if (reset_unknowns <= 20)
                    $display("  unknown output %0d at %0t after reset", k, $time);
            end
    endtask

    // DECODER OUTPUTS, every half cycle
    always @(clk) if (reset_seen) begin
        #0.2;
        count_unknowns();
        checks++;
        if (therm !== therm_of(stage2) || bin !== stage2[3:0])
            fail($sformatf("decoder outputs, expected code %0d", stage2));
    end

    // OUTPUT LEVELS, once a cycle before the retimers take the next code
    real lsb_p, lsb_n;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    always @(posedge clk) if (levels_on) begin
        #(PERIOD / 2 - LEAD);
        levels++;
        if (!(magnitude(outp - model.transfer_p(retimed)) <= 0.5 * lsb_p))
            fail($sformatf("OUTP %.6f V for code %0d, transfer %.6f V", outp, retimed, model.transfer_p(retimed)));
        else if (!(magnitude(outn - model.transfer_n(retimed)) <= 0.5 * lsb_n))
            fail($sformatf("OUTN %.6f V for code %0d, transfer %.6f V", outn, retimed, model.transfer_n(retimed)));
        else
            seen[retimed] = 1'b1;
    end

    task automatic apply(input logic [7:0] code);
        @(negedge clk);
        d = code;
    endtask

    // Drive one code among zeros and require it at the decoder outputs after exactly the second rising edge.
    task automatic check_latency(input logic [7:0] code);
        repeat (3) apply(8'd0);
        apply(code);
        @(negedge clk) d = 8'd0;
        if (therm !== 15'd0 || bin !== 4'd0)
            fail($sformatf("latency: code %0d appeared after one edge", code));
        @(negedge clk);
        if (therm !== therm_of(code) || bin !== code[3:0])
            fail($sformatf("latency: code %0d missing after two edges", code));
        @(negedge clk);
        if (therm !== 15'd0 || bin !== 4'd0)
            fail($sformatf("latency: code %0d held for more than one cycle", code));
    endtask

    // SEQUENCE
    int         seed = SEED;
    logic [7:0] listed [7] = '{8'd0, 8'd15, 8'd16, 8'd127, 8'd128, 8'd240, 8'd255};

    initial begin
        // power-up reset with an unknown input
        #3.1;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #0.3;
        count_unknowns();
        if (therm !== 15'd0 || bin !== 4'd0)
            fail("outputs not cleared by asynchronous reset");
        repeat (2) @(negedge clk);
        d = 8'd0;
        pd = 1'b0;
        @(negedge clk) rst_n = 1'b1;

        // wake-up
        wait (model.awake);
        repeat (4) @(negedge clk);
        lsb_p = magnitude(model.transfer_p(255) - model.transfer_p(0)) / 255.0;
        lsb_n = magnitude(model.transfer_n(255) - model.transfer_n(0)) / 255.0;
        if (!(lsb_p > 0.0 && lsb_n > 0.0))
            fail($sformatf("the model's transfer has no step (LSB %g V and %g V)", lsb_p, lsb_n));
        levels_on = 1'b1;

        // every code, ascending and descending
        for (int code = 0; code < 256; code++)
            apply(8'(code));
        for (int code = 255; code >= 0; code--)
            apply(8'(code));

        // seeded random codes
        repeat (1000)
            apply(8'($random(seed)));

        // latency
        foreach (listed[i])
            check_latency(listed[i]);

        // reset while running, asserted between clock edges
        apply(8'd255);
        apply(8'd170);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #0.3;
        if (therm !== 15'd0 || bin !== 4'd0)
            fail("outputs not cleared by reset while running");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        apply(8'd255);
        apply(8'd85);

        // reset pulse shorter than a clock phase
        apply(8'd240);
        @(posedge clk);
        #(PERIOD / 8) rst_n = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        apply(8'd15);
        repeat (4) apply(8'd0);

        @(negedge clk);
        foreach (seen[code])
            if (!seen[code])
                fail($sformatf("code %0d never reached the outputs as a level", code));
        if (checks < 3000 || levels < 1500)
            fail($sformatf("only %0d output checks and %0d level checks", checks, levels));

        $display("LOGIC SUMMARY checks=%0d levels=%0d failures=%0d reset_unknowns=%0d",
                 checks, levels, failures, reset_unknowns);
        $finish(0);
    end

endmodule
