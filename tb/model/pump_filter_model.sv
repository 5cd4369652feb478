// ----------------------------------------------------------------------------
// pump_filter_model.sv  Charge pump, preset, loop filter and window
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module pump_filter_model (
    input  logic       up,
    input  logic       down,
    input  logic [3:0] trim,
    input  logic [1:0] preset,
    output real        vctrl,
    output real        vtune,
    output logic       below,
    output logic       above
);

    real current [16];
    real mismatch, bleed;
    real r1, c1, c2, r3, c3;
    real preset_low, preset_mid, preset_high, preset_tau;
    real window_low, window_high;
    real compliance_low, compliance_high;
    real step, step_decay;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    initial begin
        string path, line, key;
        int    fd, found;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "pump_filter_model: no +parameters=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "pump_filter_model: cannot open %s", path);
        found = 0;
        while ($fgets(line, fd)) begin
            if ($sscanf(line, "%s", key) != 1)
                continue;
            if (key == "pump_current") begin
                if ($sscanf(line, "%s %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g", key,
                            current[0], current[1], current[2], current[3],
                            current[4], current[5], current[6], current[7],
                            current[8], current[9], current[10], current[11],
                            current[12], current[13], current[14], current[15]) != 17)
                    $fatal(1, "pump_filter_model: bad line: %s", line);
                else
                    found++;
            end else if (key == "pump_mismatch") begin
                if ($sscanf(line, "%s %g", key, mismatch) != 2)
                    $fatal(1, "pump_filter_model: bad line: %s", line);
                else
                    found++;
            end else if (key == "bleed") begin
                if ($sscanf(line, "%s %g", key, bleed) != 2)
                    $fatal(1, "pump_filter_model: bad line: %s", line);
                else
                    found++;
            end else if (key == "filter") begin
                if ($sscanf(line, "%s %g %g %g %g %g", key, r1, c1, c2, r3, c3) != 6)
                    $fatal(1, "pump_filter_model: bad line: %s", line);
                else
                    found++;
            end else if (key == "preset") begin
                if ($sscanf(line, "%s %g %g %g %g", key, preset_low, preset_mid,
                            preset_high, preset_tau) != 5)
                    $fatal(1, "pump_filter_model: bad line: %s", line);
                else
                    found++;
            end else if (key == "window") begin
                if ($sscanf(line, "%s %g %g", key, window_low, window_high) != 3)
                    $fatal(1, "pump_filter_model: bad line: %s", line);
                else
                    found++;
            end else if (key == "compliance") begin
                if ($sscanf(line, "%s %g %g", key, compliance_low, compliance_high) != 3)
                    $fatal(1, "pump_filter_model: bad line: %s", line);
                else
                    found++;
            end else if (key == "step") begin
                if ($sscanf(line, "%s %g", key, step) != 2)
                    $fatal(1, "pump_filter_model: bad line: %s", line);
                else
                    found++;
            end
        end
        $fclose(fd);
        if (found != 8)
            $fatal(1, "pump_filter_model: %0d of 8 keys", found);
        if (!(step > 0.0) || !(r1 > 0.0) || !(c1 > 0.0) || !(c2 > 0.0) || !(r3 > 0.0)
            || !(c3 > 0.0) || !(preset_tau > 0.0))
            $fatal(1, "pump_filter_model: step, filter and preset time must be positive");
        step_decay = 1.0 - $exp(-step / preset_tau);
    end

    // ------------------------------------------------------------------------
    // Filter
    // ------------------------------------------------------------------------

    // Capacitor voltages: c1 behind R1, vctrl on C2, vtune on C3. The state
    // advances in steps of at most `step`, and up to each pump edge exactly,
    // so the pulse widths are not rounded to the step.
    real        v1, last;
    logic       up_held, down_held;
    logic [3:0] trim_held;
    logic [1:0] preset_held;

    initial begin
        v1    = 0.0;
        vctrl = 0.0;
        vtune = 0.0;
        last  = 0.0;
        up_held     = 1'b0;
        down_held   = 1'b0;
        trim_held   = 4'd8;
        preset_held = 2'b10;
        below = 1'b1;
        above = 1'b0;
    end

    function automatic real pump_current(input real voltage);
        real total = 0.0;
        if (up_held && voltage < compliance_high)
            total += current[trim_held] * (1.0 + 0.5 * mismatch);
        if (down_held && voltage > compliance_low)
            total -= current[trim_held] * (1.0 - 0.5 * mismatch);
        if (voltage > compliance_low)
            total -= current[trim_held] * bleed;
        return total;
    endfunction

    task automatic advance(input real now);
        real h, target, decay, i1, i3;
        while (now - last > 1e-18) begin
            h = (now - last > step) ? step : now - last;
            if (preset_held != 2'b00) begin
                target = (preset_held == 2'b01) ? preset_low
                       : (preset_held == 2'b10) ? preset_mid : preset_high;
                decay  = (h == step) ? step_decay : 1.0 - $exp(-h / preset_tau);
                v1    += (target - v1) * decay;
                vctrl += (target - vctrl) * decay;
                vtune += (target - vtune) * decay;
            end else begin
                i1     = (vctrl - v1) / r1;
                i3     = (vctrl - vtune) / r3;
                v1    += h * i1 / c1;
                vtune += h * i3 / c3;
                vctrl += h * (pump_current(vctrl) - i1 - i3) / c2;
            end
            last += h;
        end
        if (below != (vctrl < window_low))
            below = vctrl < window_low;
        if (above != (vctrl > window_high))
            above = vctrl > window_high;
    endtask

    // Integrate up to the edge with the old inputs, then take the new ones
    always @(up or down or trim or preset) begin
        advance($realtime * 1e-12);
        up_held     = up;
        down_held   = down;
        trim_held   = trim;
        preset_held = preset;
    end

    initial begin
        #1;
        forever begin
            #(step * 1e12);
            advance($realtime * 1e-12);
        end
    end

endmodule
