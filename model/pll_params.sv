package pll_params;

    localparam real STEP_S = 2e-12;
    localparam int BANDS = 8;
    localparam int POINTS = 5;
    localparam int LDO_POINTS = 3;

    real ring_volts [POINTS];
    real ring_hz [BANDS][POINTS];
    real pump_amps [8];
    real pump_dn_amps [8];
    bit  pump_dn_given [8];
    real pump_mismatch;
    real r1_ohm;
    real c1_farad;
    real c2_farad;
    real preset_ohm;
    real cal_ohm;
    real tap_volts [3];
    real ldo_bw_hz;
    real ldo_vin_volts [LDO_POINTS];
    real ldo_vreg_volts [LDO_POINTS];
    real ldo_gain [LDO_POINTS];
    real ldo_bw_points_hz [LDO_POINTS];
    bit  ldo_vin_given [LDO_POINTS];
    bit  ldo_vreg_given [LDO_POINTS];
    bit  ldo_gain_given [LDO_POINTS];
    bit  ldo_bw_given [LDO_POINTS];
    real pfd_reset_s;
    real pfd_delay_s;
    real div_delay_s;
    real vdd_volts;
    real temp_c;

    // 1 for a key that the model needs, 2 for an optional one, 0 for any other key, which is ignored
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

        // optional keys
        for (int t = 0; t < 8; t++)
            if (key == $sformatf("pump_dn_amps_%0d", t)) begin
                pump_dn_amps[t] = value;
                pump_dn_given[t] = 1'b1;
                return 2;
            end
        for (int n = 0; n < LDO_POINTS; n++) begin
            if (key == $sformatf("ldo_vin_volts_%0d", n)) begin
                ldo_vin_volts[n] = value;
                ldo_vin_given[n] = 1'b1;
                return 2;
            end
            if (key == $sformatf("ldo_vreg_volts_%0d", n)) begin
                ldo_vreg_volts[n] = value;
                ldo_vreg_given[n] = 1'b1;
                return 2;
            end
            if (key == $sformatf("ldo_gain_%0d", n)) begin
                ldo_gain[n] = value;
                ldo_gain_given[n] = 1'b1;
                return 2;
            end
            if (key == $sformatf("ldo_bw_hz_%0d", n)) begin
                ldo_bw_points_hz[n] = value;
                ldo_bw_given[n] = 1'b1;
                return 2;
            end
        end

        case (key)
            "pump_mismatch": pump_mismatch = value;
            "r1_ohm": r1_ohm = value;
            "c1_farad": c1_farad = value;
            "c2_farad": c2_farad = value;
            "preset_ohm": preset_ohm = value;
            "cal_ohm": cal_ohm = value;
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

    localparam int NEEDED = POINTS + BANDS * POINTS + 8 + 3 + 12;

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
            if (store(key, value) == 1 && !seen.exists(key)) begin
                seen[key] = key;
                found++;
            end
        end
        $fclose(file);
        return found;
    endfunction

    function automatic bit ldo_map_given();
        for (int n = 0; n < LDO_POINTS; n++)
            if (!ldo_vin_given[n] || !ldo_vreg_given[n])
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic bit ldo_bw_map_given();
        if (!ldo_map_given())
            return 1'b0;
        for (int n = 0; n < LDO_POINTS; n++)
            if (!ldo_bw_given[n])
                return 1'b0;
        return 1'b1;
    endfunction

    // linear between three points and along the end segments outside them
    function automatic real ldo_interpolate(real points [LDO_POINTS], real volts);
        int  n;
        n = volts > ldo_vin_volts[1] ? 1 : 0;
        return points[n] + (points[n + 1] - points[n]) * (volts - ldo_vin_volts[n])
               / (ldo_vin_volts[n + 1] - ldo_vin_volts[n]);
    endfunction

    // regulator output at dc for an input, unity without the map
    function automatic real regulator_volts(real vin);
        return ldo_map_given() ? ldo_interpolate(ldo_vreg_volts, vin) : vin;
    endfunction

    function automatic real regulator_bandwidth(real vin);
        real hz;
        if (!ldo_bw_map_given())
            return ldo_bw_hz;
        // held at the end points outside them, where start-up and the pump's rails take vctrl
        hz = ldo_interpolate(ldo_bw_points_hz, vin < ldo_vin_volts[0] ? ldo_vin_volts[0]
                             : vin > ldo_vin_volts[2] ? ldo_vin_volts[2] : vin);
        return hz > 0.0 ? hz : 0.0;
    endfunction

    function automatic real pump_down_amps(int code);
        return pump_dn_given[code] ? pump_dn_amps[code] : pump_amps[code] * (1.0 - pump_mismatch);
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
