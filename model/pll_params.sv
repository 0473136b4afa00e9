package pll_params;

    localparam real STEP_S = 2e-12;
    localparam int BANDS = 8;
    localparam int POINTS = 5;

    real ring_volts [POINTS];
    real ring_hz [BANDS][POINTS];
    real pump_amps [8];
    real pump_mismatch;
    real r1_ohm;
    real c1_farad;
    real c2_farad;
    real preset_ohm;
    real tap_volts [3];
    real ldo_bw_hz;
    real pfd_reset_s;
    real pfd_delay_s;
    real div_delay_s;
    real vdd_volts;
    real temp_c;

    // keys that the model needs; any other key in the file is ignored
    function automatic int store(string key, real value);
        for (int n = 0; n < POINTS; n++) begin
            if (key == $sformatf("ring_volts_%0d", n)) begin
                ring_volts[n] = value;
                return 1;
            end
            for (int b = 0; b < BANDS; b++)
                if (key == $sformatf("ring_hz_%0d_%0d", b, n)) begin
                    ring_hz[b][n] = value;
                    return 1;
                end
        end
        for (int t = 0; t < 8; t++)
            if (key == $sformatf("pump_amps_%0d", t)) begin
                pump_amps[t] = value;
                return 1;
            end
        for (int k = 0; k < 3; k++)
            if (key == $sformatf("tap_volts_%0d", k)) begin
                tap_volts[k] = value;
                return 1;
            end
        case (key)
            "pump_mismatch": pump_mismatch = value;
            "r1_ohm": r1_ohm = value;
            "c1_farad": c1_farad = value;
            "c2_farad": c2_farad = value;
            "preset_ohm": preset_ohm = value;
            "ldo_bw_hz": ldo_bw_hz = value;
            "pfd_reset_s": pfd_reset_s = value;
            "pfd_delay_s": pfd_delay_s = value;
            "div_delay_s": div_delay_s = value;
            "vdd_volts": vdd_volts = value;
            "temp_c": temp_c = value;
            default: return 0;
        endcase
        return 1;
    endfunction

    localparam int NEEDED = POINTS + BANDS * POINTS + 8 + 3 + 11;

    // returns the number of needed keys that were found, or -1 if the file can't be read
    function automatic int load(string path);
        int    file;
        int    found;
        int    fields;
        string line;
        string key;
        real   value;
        string seen [string];

        file = $fopen(path, "r");
        if (file == 0)
            return -1;
        found = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            fields = $sscanf(line, "%s %f", key, value);
            if (fields != 2) begin
                $display("model error: unreadable line in %s: %s", path, line);
                $fclose(file);
                return -1;
            end
            if (store(key, value) != 0 && !seen.exists(key)) begin
                seen[key] = key;
                found++;
            end
        end
        $fclose(file);
        return found;
    endfunction

    // ring frequency at a supply, linear between the fitted points and along the end segments outside them
    function automatic real ring_frequency(int band, real volts);
        int  n;
        real slope;
        real hz;

        n = 0;
        while (n < POINTS - 2 && volts > ring_volts[n + 1])
            n++;
        slope = (ring_hz[band][n + 1] - ring_hz[band][n]) / (ring_volts[n + 1] - ring_volts[n]);
        hz = ring_hz[band][n] + slope * (volts - ring_volts[n]);
        return hz > 0.0 ? hz : 0.0;
    endfunction

endpackage
