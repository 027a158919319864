// ingamp real-number model: one differential channel as a gain, a first-order band edge and an input noise
//
// The band edge of each mode and trim code is f = G / (2 pi C), from the output node's own
// conductance and capacitance measured at the same corner, and the passband gain, noise densities
// and offset-DAC step come from the same corner's block simulations. Parameters are read from the
// file given by +ingamp_params=FILE, and any missing, unknown, repeated or unreadable entry stops the run.

`timescale 1ns / 1ps

module ingamp_model (
    input  real        vin,     // differential input, inp - inn, V
    input  logic       mode,    // 0 EMG, 1 EOG
    input  logic [3:0] trim,    // band-edge code (trim3 is bit 3), reset value 8
    input  logic [4:0] offset,  // offset code, two's complement, 0 = no correction
    output real        vout     // differential output, outp - outn, V
);
    localparam real PI = 3.141592653589793;
    localparam int CODES = 16;
    localparam int POLES = 7;
    localparam int NAMES = 8 + 4 * CODES;

    // state of the present mode and code, readable by a testbench
    real gain_db;
    real fc_hz;
    real input_offset_v;

    // one part's own deviations, which a testbench may set
    real part_fc_scale = 1.0;
    real part_offset_v = 0.0;

    // knobs from plusargs
    real step_s = 1e-6;
    real noise_scale = 1.0;
    integer seed = 1;

    // parameters per mode (0 EMG, 1 EOG)
    real gain_table_db [0:1];
    real white_v2hz [0:1];
    real flicker_v2 [0:1];
    real offset_step_v [0:1];
    real conductance_s [0:1][0:CODES-1];
    real capacitance_f [0:1][0:CODES-1];

    string names [0:NAMES-1];
    real values [0:NAMES-1];
    bit found [0:NAMES-1];

    bit parameters_read = 0;
    real filtered = 0.0;
    real flicker_state [0:POLES-1];

    // Gaussian sample, Box-Muller on the seeded generator
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // flicker poles one per decade from 10 mHz to 10 kHz
    function automatic real pole_hz(int pole);
        return 0.01 * 10.0 ** pole;
    endfunction

    function automatic string mode_name(int m);
        return m ? "eog" : "emg";
    endfunction

    // parameter names
    task automatic list_names();
        int index = 0;
        for (int m = 0; m < 2; m++) begin
            names[index++] = {"gain_", mode_name(m), "_db"};
            names[index++] = {"white_", mode_name(m), "_v2hz"};
            names[index++] = {"flicker_", mode_name(m), "_v2"};
            names[index++] = {"offset_step_", mode_name(m), "_v"};
            for (int code = 0; code < CODES; code++) begin
                names[index++] = $sformatf("g_%s_code%0d_s", mode_name(m), code);
                names[index++] = $sformatf("c_%s_code%0d_f", mode_name(m), code);
            end
        end
    endtask

    function automatic real value_of(string name);
        for (int index = 0; index < NAMES; index++)
            if (names[index] == name)
                return values[index];
        $fatal(1, "ingamp_model: no parameter %s", name);
    endfunction

    // parameter file
    task automatic read_parameters();
        string path, line, key, extra;
        real value;
        int channel, count, number, index, matched;

        if (!$value$plusargs("ingamp_params=%s", path))
            $fatal(1, "ingamp_model: no parameter file, give +ingamp_params=FILE");
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "ingamp_model: cannot open parameter file %s", path);

        list_names();
        number = 0;
        while ($fgets(line, channel)) begin
            number++;
            count = $sscanf(line, "%s %f %s", key, value, extra);
            if (count <= 0 || key.len() == 0 || key[0] == "#")
                continue;
            if (count != 2)
                $fatal(1, "ingamp_model: %s line %0d is not a name and one number: %s", path, number, line);
            matched = -1;
            for (index = 0; index < NAMES; index++)
                if (names[index] == key)
                    matched = index;
            if (matched < 0)
                $fatal(1, "ingamp_model: %s line %0d has an unknown name %s", path, number, key);
            if (found[matched])
                $fatal(1, "ingamp_model: %s line %0d repeats %s", path, number, key);
            found[matched] = 1;
            values[matched] = value;
        end
        $fclose(channel);

        for (index = 0; index < NAMES; index++)
            if (!found[index])
                $fatal(1, "ingamp_model: %s has no value for %s", path, names[index]);

        for (int m = 0; m < 2; m++) begin
            gain_table_db[m] = value_of({"gain_", mode_name(m), "_db"});
            white_v2hz[m] = value_of({"white_", mode_name(m), "_v2hz"});
            flicker_v2[m] = value_of({"flicker_", mode_name(m), "_v2"});
            offset_step_v[m] = value_of({"offset_step_", mode_name(m), "_v"});
            if (white_v2hz[m] < 0.0 || flicker_v2[m] < 0.0)
                $fatal(1, "ingamp_model: %s has a negative noise density", path);
            for (int code = 0; code < CODES; code++) begin
                conductance_s[m][code] = value_of($sformatf("g_%s_code%0d_s", mode_name(m), code));
                capacitance_f[m][code] = value_of($sformatf("c_%s_code%0d_f", mode_name(m), code));
                if (!(conductance_s[m][code] > 0.0) || !(capacitance_f[m][code] > 0.0))
                    $fatal(1, "ingamp_model: %s gives code %0d in %s a G or C that is not positive",
                           path, code, mode_name(m));
            end
        end
    endtask

    // Icarus 13 reports any concatenation as unknown in $isunknown, so the pins are
    // checked by a reduction instead.
    function automatic bit pins_unknown();
        return (^{mode, trim, offset}) === 1'bx;
    endfunction

    // present mode and codes
    task automatic update_state();
        int m;
        if (pins_unknown()) begin
            gain_db = 0.0;
            fc_hz = 0.0;
        end else begin
            m = mode;
            gain_db = gain_table_db[m];
            fc_hz = part_fc_scale * conductance_s[m][trim] / (2.0 * PI * capacitance_f[m][trim]);
            input_offset_v = part_offset_v + $signed(offset) * offset_step_v[m];
        end
    endtask

    // Input-referred noise for one step: white plus a sum of first-order sections one decade
    // apart, each of variance flicker * ln(10), which together approximate flicker / f.
    real white_drive [0:1];
    real pole_decay [0:POLES-1];
    real pole_drive [0:1][0:POLES-1];

    task automatic noise_coefficients();
        for (int m = 0; m < 2; m++) begin
            white_drive[m] = $sqrt(white_v2hz[m] / (2.0 * step_s));
            for (int pole = 0; pole < POLES; pole++) begin
                pole_decay[pole] = $exp(-2.0 * PI * pole_hz(pole) * step_s);
                pole_drive[m][pole] = $sqrt((1.0 - pole_decay[pole] ** 2) * flicker_v2[m] * $ln(10.0));
            end
        end
    endtask

    function automatic real noise_sample(int m);
        real sum;
        if (noise_scale == 0.0)
            return 0.0;
        sum = white_drive[m] * normal();
        for (int pole = 0; pole < POLES; pole++) begin
            flicker_state[pole] = pole_decay[pole] * flicker_state[pole] + pole_drive[m][pole] * normal();
            sum += flicker_state[pole];
        end
        return noise_scale * sum;
    endfunction

    // gain_db and fc_hz follow the pins at once, not at the next step
    always @(mode, trim, offset)
        if (parameters_read)
            update_state();

    initial begin
        void'($value$plusargs("ingamp_seed=%d", seed));
        void'($value$plusargs("ingamp_step=%f", step_s));
        void'($value$plusargs("ingamp_noise=%f", noise_scale));
        if (!(step_s > 0.0))
            $fatal(1, "ingamp_model: the step %g s is not positive", step_s);
        read_parameters();
        parameters_read = 1;
        noise_coefficients();
        foreach (flicker_state[pole])
            flicker_state[pole] = 0.0;
        vout = 0.0;

        // Exact first-order update for an input held over the step, so a long
        // step still settles to the right DC level.
        forever begin
            real decay, drive;
            update_state();
            if (pins_unknown()) begin
                vout = 0.0;
            end else begin
                drive = 10.0 ** (gain_db / 20.0) * (vin + input_offset_v + noise_sample(mode));
                decay = $exp(-2.0 * PI * fc_hz * step_s);
                filtered = decay * filtered + (1.0 - decay) * drive;
                vout = filtered;
            end
            #(step_s * 1e9);
        end
    end
endmodule
