// ingamp model measurements over a list of parts, one line each

`timescale 1ns / 1ps

module ingamp_model_tb;
    real vin = 0.0;
    real vout;
    logic mode = 0;
    logic [3:0] trim = 4'd8;
    logic [4:0] offset = 5'd0;

    ingamp_model dut (.vin(vin), .mode(mode), .trim(trim), .offset(offset), .vout(vout));

    string parts_path, results_path, line, kind;
    int parts, results, number, count, mode_value, trim_value, offset_value;
    real fc_scale, offset_v;
    real step_v = 10e-3;
    real settle = 12.0;

    // wait whole model steps, then sample half a step later
    task automatic wait_steps(real duration_s);
        #(($ceil(duration_s / dut.step_s)) * dut.step_s * 1e9);
    endtask

    // time at which vout crosses level, linear between samples
    task automatic crossing(input real level, input real limit_s, output real time_s);
        real previous, previous_time, start_time;
        previous = vout;
        start_time = $realtime * 1e-9;
        time_s = -1.0;
        while (time_s < 0.0) begin
            previous_time = $realtime * 1e-9;
            #(dut.step_s * 1e9);
            if ((vout - level) * (previous - level) <= 0.0 && vout != previous)
                time_s = previous_time + (level - previous) / (vout - previous) * dut.step_s;
            else if ($realtime * 1e-9 - start_time > limit_s)
                $fatal(1, "ingamp_model_tb: the output never crossed %g V", level);
            previous = vout;
        end
    endtask

    // baseline, 20% and 80% crossings of a step, settled value
    task automatic step_response(output real baseline, output real gain, output real fc);
        real tau, final_value, target, low_time, high_time;
        tau = 1.0 / (2.0 * 3.141592653589793 * dut.fc_hz);
        wait_steps(settle * tau);
        baseline = vout;
        target = baseline + step_v * 10.0 ** (dut.gain_db / 20.0);
        vin = step_v;
        crossing(baseline + 0.2 * (target - baseline), 20.0 * tau, low_time);
        crossing(baseline + 0.8 * (target - baseline), 20.0 * tau, high_time);
        wait_steps(settle * tau);
        final_value = vout;
        vin = 0.0;
        gain = 20.0 * $log10((final_value - baseline) / step_v);
        fc = $ln(4.0) / (2.0 * 3.141592653589793 * (high_time - low_time));
    endtask

    initial begin
        real baseline, gain, fc;
        if (!$value$plusargs("parts=%s", parts_path))
            $fatal(1, "ingamp_model_tb: give +parts=FILE");
        if (!$value$plusargs("results=%s", results_path))
            $fatal(1, "ingamp_model_tb: give +results=FILE");
        void'($value$plusargs("step_v=%f", step_v));
        void'($value$plusargs("settle=%f", settle));
        parts = $fopen(parts_path, "r");
        if (parts == 0)
            $fatal(1, "ingamp_model_tb: cannot open %s", parts_path);
        results = $fopen(results_path, "w");
        if (results == 0)
            $fatal(1, "ingamp_model_tb: cannot write %s", results_path);

        // half a step after the model's updates
        #(dut.step_s * 0.5e9);

        number = 0;
        while ($fgets(line, parts)) begin
            number++;
            count = $sscanf(line, "%s %d %d %d %f %f", kind, mode_value, trim_value, offset_value,
                            fc_scale, offset_v);
            if (count <= 0 || kind[0] == "#")
                continue;
            if (count != 6 || !(kind == "step" || kind == "dc") || trim_value < 0 || trim_value > 15
                    || offset_value < -16 || offset_value > 15 || !(fc_scale > 0.0))
                $fatal(1, "ingamp_model_tb: %s line %0d is not a part: %s", parts_path, number, line);
            mode = mode_value[0];
            trim = trim_value;
            offset = offset_value;
            dut.part_fc_scale = fc_scale;
            dut.part_offset_v = offset_v;
            wait_steps(dut.step_s);

            if (kind == "step") begin
                step_response(baseline, gain, fc);
                $fdisplay(results, "step %0d %0d %0d %.9g %.9g %.9g", mode_value, trim_value,
                          offset_value, baseline, gain, fc);
            end else begin
                wait_steps(settle / (2.0 * 3.141592653589793 * dut.fc_hz));
                $fdisplay(results, "dc %0d %0d %0d %.9g", mode_value, trim_value, offset_value, vout);
            end
        end
        $fdisplay(results, "end %0d", number);
        $fclose(results);
        $finish;
    end
endmodule
