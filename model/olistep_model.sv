// Real-number model of the Olistep DAC around its own decoder RTL.
module olistep_model #(
    parameter real STEP_NS = 0.01  // output update step
) (
    input  logic       clk,      // 400 MHz sample clock
    input  logic       rst_n,    // decoder reset, low active
    input  logic       pd,       // power-down, high active
    input  logic [7:0] d,        // offset-binary code
    output real        outp,     // volts
    output real        outn
);

    timeunit 1ns;
    timeprecision 1ps;

    localparam int CODES = 256;
    localparam int THERMOMETER = 15;
    localparam int CELLS = 19;  // THERM0..THERM14, then BIN0..BIN3

    // PARAMETERS
    real vdda_v;
    real rload_p_ohm, rload_n_ohm;
    real gunit_p_s, gunit_n_s;
    real izero_p_a, izero_n_a;
    real tau_s, wake_s;
    real cell_p_a [CELLS];
    real cell_n_a [CELLS];

    localparam int SCALARS = 9;
    localparam int NAMES = SCALARS + 2 * CELLS;

    function automatic string parameter_name(input int index);
        case (index)
            0: return "vdda_v";
            1: return "rload_p_ohm";
            2: return "rload_n_ohm";
            3: return "gunit_p_s";
            4: return "gunit_n_s";
            5: return "izero_p_a";
            6: return "izero_n_a";
            7: return "tau_s";
            8: return "wake_s";
            default:
                if (index < SCALARS + CELLS)
                    return $sformatf("cell_p_a[%0d]", index - SCALARS);
                else
                    return $sformatf("cell_n_a[%0d]", index - SCALARS - CELLS);
        endcase
    endfunction

    function automatic int parameter_index(input string name);
        for (int index = 0; index < NAMES; index++)
            if (parameter_name(index) == name)
                return index;
        return -1;
    endfunction

    task automatic assign_parameter(input int index, input real value);
        case (index)
            0: vdda_v = value;
            1: rload_p_ohm = value;
            2: rload_n_ohm = value;
            3: gunit_p_s = value;
            4: gunit_n_s = value;
            5: izero_p_a = value;
            6: izero_n_a = value;
            7: tau_s = value;
            8: wake_s = value;
            default:
                if (index < SCALARS + CELLS)
                    cell_p_a[index - SCALARS] = value;
                else
                    cell_n_a[index - SCALARS - CELLS] = value;
        endcase
    endtask

    // Every line is a name and one number. Anything else, a repeated or unknown name and a missing name
    // all stop the run, so the model never runs on a value it was not given.
    task automatic read_parameters();
        string path, line, name, extra;
        int file, fields, found, number;
        real value;
        bit seen [NAMES];

        if (!$value$plusargs("olistep_params=%s", path))
            $fatal(1, "olistep_model: no +olistep_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "olistep_model: cannot open %s", path);

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#") begin
                    line = line.substr(0, k - 1);
                    break;
                end
            name = "";
            extra = "";
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0 || name == "")
                continue;
            if (fields != 2)
                $fatal(1, "olistep_model: %s:%0d: expected a name and one number", path, number);
            if (value != value || value > 1.0e30 || value < -1.0e30)
                $fatal(1, "olistep_model: %s:%0d: %s is not a finite number", path, number, name);
            found = parameter_index(name);
            if (found < 0)
                $fatal(1, "olistep_model: %s:%0d: unknown parameter %s", path, number, name);
            if (seen[found])
                $fatal(1, "olistep_model: %s:%0d: %s given twice", path, number, name);
            seen[found] = 1'b1;
            assign_parameter(found, value);
        end
        $fclose(file);

        for (int index = 0; index < NAMES; index++)
            if (!seen[index])
                $fatal(1, "olistep_model: %s: parameter %s is missing", path, parameter_name(index));
        if (vdda_v <= 0.0 || rload_p_ohm <= 0.0 || rload_n_ohm <= 0.0 || tau_s <= 0.0)
            $fatal(1, "olistep_model: %s: vdda_v, rload_p_ohm, rload_n_ohm and tau_s must be positive", path);
        if (gunit_p_s < 0.0 || gunit_n_s < 0.0 || wake_s < 0.0)
            $fatal(1, "olistep_model: %s: gunit_p_s, gunit_n_s and wake_s must not be negative", path);
    endtask

    real start_p, start_n, target_p, target_n;
    bit  loaded = 1'b0;

    initial begin
        read_parameters();
        start_p = vdda_v;
        start_n = vdda_v;
        target_p = vdda_v;
        target_n = vdda_v;
        loaded = 1'b1;
    end

    // STATIC TRANSFER
    function automatic int cell_units(input int index);
        return index < THERMOMETER ? 16 : 1 << (index - THERMOMETER);
    endfunction

    // steered[k] high sends cell k to OUTP
    function automatic real side_level(input logic [CELLS-1:0] steered, input bit to_p);
        real current, rload, gunit;
        int units;

        current = to_p ? izero_p_a : izero_n_a;
        units = 0;
        for (int k = 0; k < CELLS; k++)
            if (steered[k] === to_p) begin
                current += to_p ? cell_p_a[k] : cell_n_a[k];
                units += cell_units(k);
            end
        rload = to_p ? rload_p_ohm : rload_n_ohm;
        gunit = to_p ? gunit_p_s : gunit_n_s;
        return vdda_v - rload * current / (1.0 + rload * gunit * units);
    endfunction

    function automatic logic [CELLS-1:0] code_cells(input int code);
        logic [CELLS-1:0] steered;
        if (code < 0 || code >= CODES)
            $fatal(1, "olistep_model: code %0d is out of range", code);
        for (int k = 0; k < THERMOMETER; k++)
            steered[k] = (code >> 4) > k;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            steered[THERMOMETER + bit_index] = code[bit_index];
        return steered;
    endfunction

    function automatic real transfer_p(input int code);
        return side_level(code_cells(code), 1'b1);
    endfunction

    function automatic real transfer_n(input int code);
        return side_level(code_cells(code), 1'b0);
    endfunction

    // DECODER
    logic [14:0] therm;
    logic [3:0]  bin;

    olistep_decoder decoder (
        .CLK(clk), .RST_N(rst_n), .D(d), .THERM(therm), .BIN(bin)
    );

    // RETIMERS
    logic [CELLS-1:0] steered;

    always_ff @(negedge clk)
        steered <= {bin, therm};

    // POWER-DOWN AND WAKE-UP
    // Each release schedules its own wake-up, and only the latest one may raise awake, so a PD pulse
    // shorter than wake_s restarts the wait.
    int  releases = 0;
    int  woken = 0;
    bit  awake = 1'b0;

    always @(negedge pd) begin
        wait (loaded);
        releases = releases + 1;
        woken <= #(wake_s * 1.0e9) releases;
    end

    always @(pd or woken)
        awake = !pd && woken == releases && releases > 0;

    // SETTLING
    // Each new level starts an exponential from wherever the output is, so the waveform stays continuous.
    realtime start_time = 0.0;

    function automatic real settled(input real start, input real target, input realtime now);
        return target + (start - target) * $exp(-(now - start_time) * 1.0e-9 / tau_s);
    endfunction

    always @(steered or awake or loaded) begin
        if (loaded) begin
            start_p = settled(start_p, target_p, $realtime);
            start_n = settled(start_n, target_n, $realtime);
            start_time = $realtime;
            target_p = awake ? side_level(steered, 1'b1) : vdda_v;
            target_n = awake ? side_level(steered, 1'b0) : vdda_v;
            outp = start_p;
            outn = start_n;
        end
    end

    initial begin
        wait (loaded);
        forever begin
            #(STEP_NS);
            outp = settled(start_p, target_p, $realtime);
            outn = settled(start_n, target_n, $realtime);
        end
    end

endmodule
