// Registered binary-to-thermometer decoder for the Olistep segment drivers.
module olistep_decoder (
    input  logic        CLK,
    input  logic        RST_N,   // low active, asynchronous assertion
    input  logic [7:0]  D,       // offset binary
    output logic [14:0] THERM,
    output logic [3:0]  BIN
);

    logic [7:0]  code;
    logic [14:0] therm_next;

    // INPUT REGISTER
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            code <= '0;
        else
            code <= D;
    end

    // THERMOMETER DECODE
    for (genvar k = 0; k < 15; k++) begin : g_therm
        assign therm_next[k] = (code[7:4] > 4'(k));
    end

    // OUTPUT REGISTER
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            THERM <= '0;
            BIN   <= '0;
        end else begin
            THERM <= therm_next;
            BIN   <= code[3:0];
        end
    end

endmodule
