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
    real delay_on_s [CELLS];       // driver input to the start of the step, line steered to OUTP
    real delay_off_s [CELLS];      // the same, line steered back to OUTN
    real charge_p_on_vs [CELLS];   // net charge of a line's edge, as its area on each output
    real charge_n_on_vs [CELLS];
    real charge_p_off_vs [CELLS];
    real charge_n_off_vs [CELLS];
    real shift_on_s [CELLS];       // added to the delay of a line that flips with K others, towards OUTP
    real shift_off_s [CELLS];

    localparam int SCALARS = 9;
    localparam int TABLES = 10;
    localparam int NAMES = SCALARS + TABLES * CELLS;

    function automatic string table_name(input int table_index);
        case (table_index)
            0: return "cell_p_a";
            1: return "cell_n_a";
            2: return "delay_on_s";
            3: return "delay_off_s";
            4: return "charge_p_on_vs";
            5: return "charge_n_on_vs";
            6: return "charge_p_off_vs";
            7: return "charge_n_off_vs";
            8: return "shift_on_s";
            default: return "shift_off_s";
        endcase
    endfunction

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
            default: return $sformatf("%s[%0d]", table_name((index - SCALARS) / CELLS), (index - SCALARS) % CELLS);
        endcase
    endfunction

    function automatic int parameter_index(input string name);
        for (int index = 0; index < NAMES; index++)
            if (parameter_name(index) == name)
                return index;
        return -1;
    endfunction

    task automatic assign_parameter(input int index, input real value);
        int cell_index;
        cell_index = (index - SCALARS) % CELLS;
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
                case ((index - SCALARS) / CELLS)
                    0: cell_p_a[cell_index] = value;
                    1: cell_n_a[cell_index] = value;
                    2: delay_on_s[cell_index] = value;
                    3: delay_off_s[cell_index] = value;
                    4: charge_p_on_vs[cell_index] = value;
                    5: charge_n_on_vs[cell_index] = value;
                    6: charge_p_off_vs[cell_index] = value;
                    7: charge_n_off_vs[cell_index] = value;
                    8: shift_on_s[cell_index] = value;
                    default: shift_off_s[cell_index] = value;
                endcase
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
        for (int k = 0; k < CELLS; k++)
            if (delay_on_s[k] < 0.0 || delay_off_s[k] < 0.0)
                $fatal(1, "olistep_model: %s: the delays of cell %0d must not be negative", path, k);
    endtask

    bit loaded = 1'b0;
    real level_p, level_n;      // v0 of OUTPUT below
    real kick_p, kick_n;        // kick0
    real target_p, target_n;

    initial begin
        read_parameters();
        level_p = vdda_v;
        level_n = vdda_v;
        target_p = vdda_v;
        target_n = vdda_v;
        kick_p = 0.0;
        kick_n = 0.0;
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

    // LINE DELAYS
    // Each line reaches the array its own delay after its retimer, one delay for each direction, shifted
    // by the number of other lines that flip on the same edge. A line never lands before its retimer
    // edge. The delayed assignments queue, so a line may flip again before an earlier flip has landed.
    logic [CELLS-1:0] queued;
    logic [CELLS-1:0] switched;

    always @(steered) begin
        int flips;
        real delay_s;

        flips = 0;
        for (int k = 0; k < CELLS; k++)
            if (steered[k] !== queued[k])
                flips++;
        for (int k = 0; k < CELLS; k++)
            if (steered[k] !== queued[k]) begin
                queued[k] = steered[k];
                if (steered[k] === 1'b1)
                    delay_s = delay_on_s[k] + shift_on_s[flips - 1];
                else
                    delay_s = delay_off_s[k] + shift_off_s[flips - 1];
                switched[k] <= #((delay_s > 0.0 ? delay_s : 0.0) * 1.0e9) steered[k];
            end
    end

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

    // OUTPUT
    // Each side follows its target through the output pole. A line that lands also kicks both sides by
    // its charge over tau; the kick decays through the same pole, so it reaches the side as a continuous
    // pulse whose area is the charge. From the last event at t0, with x = (t - t0) / tau_s:
    //     v(t) = target + (v0 - target + kick0 x) exp(-x),  kick(t) = kick0 exp(-x)
    realtime event_time = 0.0;
    logic [CELLS-1:0] landed;

    function automatic real elapsed(input realtime now);
        return (now - event_time) * 1.0e-9 / tau_s;
    endfunction

    function automatic real follow(input real level, input real kick, input real target, input realtime now);
        return target + (level - target + kick * elapsed(now)) * $exp(-elapsed(now));
    endfunction

    function automatic real side_at(input bit to_p, input realtime now);
        return to_p ? follow(level_p, kick_p, target_p, now) : follow(level_n, kick_n, target_n, now);
    endfunction

    // OUTP - OUTN at any time since the last event, for the oversampled record
    function automatic real differential_at(input realtime now);
        return side_at(1'b1, now) - side_at(1'b0, now);
    endfunction

    always @(switched or awake or loaded) begin
        if (loaded) begin
            level_p = side_at(1'b1, $realtime);
            level_n = side_at(1'b0, $realtime);
            kick_p = kick_p * $exp(-elapsed($realtime));
            kick_n = kick_n * $exp(-elapsed($realtime));
            event_time = $realtime;

            // the drivers run on the gated supply, so no line moves charge in power-down
            for (int k = 0; k < CELLS; k++)
                if (awake && !$isunknown(landed[k]) && !$isunknown(switched[k]) && switched[k] != landed[k]) begin
                    kick_p += (switched[k] ? charge_p_on_vs[k] : charge_p_off_vs[k]) / tau_s;
                    kick_n += (switched[k] ? charge_n_on_vs[k] : charge_n_off_vs[k]) / tau_s;
                end
            landed = switched;

            target_p = awake ? side_level(switched, 1'b1) : vdda_v;
            target_n = awake ? side_level(switched, 1'b0) : vdda_v;
            outp = level_p;
            outn = level_n;
        end
    end

    initial begin
        wait (loaded);
        forever begin
            #(STEP_NS);
            outp = side_at(1'b1, $realtime);
            outn = side_at(1'b0, $realtime);
        end
    end

endmodule
