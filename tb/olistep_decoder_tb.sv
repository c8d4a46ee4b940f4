`timescale 1ns / 1ps

module olistep_decoder_tb;

    localparam real PERIOD = 2.5;  // 400 MHz
    localparam int  SEED   = 20517;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  d = 'x;
    logic [14:0] therm;
    logic [3:0]  bin;

    olistep_decoder dut (
        .CLK(clk), .RST_N(rst_n), .D(d), .THERM(therm), .BIN(bin)
    );

    always #(PERIOD / 2) clk = ~clk;

    // WATCHDOG
    initial begin
        #20us;
        $display("BENCH FAIL watchdog expired at %0t", $time);
        $finish(0);
    end

    // REFERENCE PIPELINE
    logic [7:0] stage1, stage2;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1 <= 8'd0;
            stage2 <= 8'd0;
        end else begin
            stage1 <= d;
            stage2 <= stage1;
        end
    end

    function automatic logic [14:0] therm_of(input logic [7:0] code);
        return 15'((16'd1 << code[7:4]) - 16'd1);
    endfunction

    // CHECKS
    int  errors = 0;
    int  checks = 0;
    bit  armed = 1'b0;  // set once reset has been asserted
    bit  seen [256];

    task automatic fail(input string what);
        errors++;
        if (errors <= 20)
            $display("  error at %0t: %s (THERM=%b BIN=%b)", $time, what, therm, bin);
    endtask

    task automatic check_known();
        if ($isunknown({therm, bin}))
            fail("unknown output");
    endtask

    // Compare every half cycle so that an X or Z between edges is caught too.
    always @(clk) if (armed) begin
        #0.2;
        check_known();
        checks++;
        if (therm !== therm_of(stage2) || bin !== stage2[3:0])
            fail($sformatf("expected code %0d", stage2));
        else if (clk && rst_n)
            seen[stage2] = 1'b1;
    end

    task automatic apply(input logic [7:0] code);
        @(negedge clk);
        d = code;
    endtask

    // Drive one code among zeros and require it at the outputs on exactly the second rising edge.
    task automatic check_latency(input logic [7:0] code);
        apply(8'd0);
        apply(8'd0);
        apply(8'd0);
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

    // Assert reset between clock edges, then release it on a falling edge.
    task automatic pulse_reset();
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #0.3;
        if (therm !== 15'd0 || bin !== 4'd0)
            fail("outputs not cleared by asynchronous reset");
        repeat (2) @(negedge clk);
        if (therm !== 15'd0 || bin !== 4'd0)
            fail("outputs not held at zero during reset");
        rst_n = 1'b1;
    endtask

    // SEQUENCE
    int         seed = SEED;
    logic [7:0] listed [7] = '{8'd0, 8'd15, 8'd16, 8'd127, 8'd128, 8'd240, 8'd255};

    initial begin
        // power-up reset with an unknown input
        #3.1;
        rst_n = 1'b0;
        armed = 1'b1;
        #0.3;
        check_known();
        repeat (2) @(negedge clk);
        d = 8'd0;
        @(negedge clk) rst_n = 1'b1;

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

        // reset while running
        apply(8'd255);
        apply(8'd170);
        pulse_reset();
        if (therm !== 15'd0 || bin !== 4'd0)
            fail("outputs not zero after reset release");
        apply(8'd255);
        apply(8'd85);

        // reset pulse shorter than a clock phase, which must still clear both registers
        apply(8'd240);
        @(posedge clk);
        #(PERIOD / 8) rst_n = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        apply(8'd15);
        repeat (3) apply(8'd0);

        @(negedge clk);
        foreach (seen[code])
            if (!seen[code])
                fail($sformatf("code %0d never reached the outputs", code));

        $display("%0d checks, %0d errors", checks, errors);
        if (errors == 0 && checks > 3000)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL %0d errors in %0d checks", errors, checks);
        $finish(0);
    end

endmodule
