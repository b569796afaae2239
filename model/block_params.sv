// Block parameters of the model

package block_params;
    timeunit 1ns;
    timeprecision 1fs;

    // Points of the pump's current against vctrl that the model keeps
    localparam int PUMP_POINTS = 16;

    real value[string];
    string text[string];
    string source = "";

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\r" || c == "\n";
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // Accept plain decimal and exponent forms only, so that a unit suffix or a stray character fails
    function automatic bit is_number(string word);
        int i = 0;
        int digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && is_digit(word[i])) begin
            i++;
            digits++;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            int exponent_digits = 0;
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return i == word.len();
    endfunction

    // Split prefix, a whole number without leading zeros, and the rest
    function automatic bit take_index(string name, string prefix, output int index, output string rest);
        int i = prefix.len();
        index = 0;
        rest = "";
        if (name.len() <= i || name.substr(0, i - 1) != prefix || !is_digit(name[i])) return 0;
        if (name[i] == "0" && i + 1 < name.len() && is_digit(name[i + 1])) return 0;
        while (i < name.len() && is_digit(name[i])) begin
            index = index * 10 + int'(name[i]) - int'("0");
            i++;
            if (index > 999) return 0;
        end
        if (i < name.len()) rest = name.substr(i, name.len() - 1);
        return 1;
    endfunction

    function automatic bit is_known(string name);
        int band;
        int index;
        string rest;
        string tail;
        case (name)
            "corner", "vdd", "f_ref_hz", "pfd_reset_s", "pfd_delay_s", "static_offset_s",
            "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "c_varactor_f",
            "v_mid_v", "v_minus_v", "v_plus_v", "r_force_ohm", "threshold_up_s", "threshold_dn_s",
            "expect_band_n31", "expect_band_n32", "expect_code_n31", "expect_code_n32",
            "expect_band_alt_n31", "expect_band_alt_n32", "expect_code_alt_n31", "expect_code_alt_n32",
            "preset", "preset_n", "preset_band", "preset_code", "preset_v_zero", "preset_v_ctrl",
            "preset_v_tune", "preset_phase_s", "stop_s", "ref_start_s", "icp_n":
                return 1;
            default: ;
        endcase
        if (take_index(name, "curve_b", band, rest) && band < 8) begin
            if (rest == "_n") return 1;
            if (take_index(rest, "_v", index, tail) && tail == "") return 1;
            if (take_index(rest, "_f", index, tail) && tail == "") return 1;
            return 0;
        end
        if (take_index(name, "icp_v", index, rest) && rest == "") return index < PUMP_POINTS;
        if (take_index(name, "icp_up_c", index, rest) || take_index(name, "icp_dn_c", index, rest)) begin
            if (index >= 32) return 0;
            if (rest == "") return 1;
            return take_index(rest, "_i", index, tail) && tail == "" && index < PUMP_POINTS;
        end
        return 0;
    endfunction

    function automatic void load(string path);
        int fd;
        int line_number = 0;
        string line;
        value.delete();
        text.delete();
        source = path;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
        while ($fgets(line, fd) != 0) begin
            string words[$];
            string word = "";
            int cut;
            line_number++;

            // drop the comment, then split at blanks
            cut = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    cut = i;
                    break;
                end
            for (int i = 0; i <= cut; i++) begin
                if (i == cut || is_space(line[i])) begin
                    if (word.len() > 0) words.push_back(word);
                    word = "";
                end else begin
                    word = {word, string'(line[i])};
                end
            end
            if (words.size() == 0) continue;

            // check the pair
            if (words.size() != 2)
                $fatal(1, "%s:%0d: expected 'name value', got '%s'", path, line_number, line);
            if (!is_known(words[0]))
                $fatal(1, "%s:%0d: unknown parameter '%s'", path, line_number, words[0]);
            if (value.exists(words[0]) || text.exists(words[0]))
                $fatal(1, "%s:%0d: parameter '%s' is given twice", path, line_number, words[0]);
            if (words[0] == "corner") begin
                text[words[0]] = words[1];
            end else begin
                real number;
                if (!is_number(words[1]))
                    $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, words[1]);
                number = words[1].atoreal();
                if (number != number || number > 1e300 || number < -1e300)
                    $fatal(1, "%s:%0d: '%s' is not a finite number", path, line_number, words[1]);
                value[words[0]] = number;
            end
        end
        $fclose(fd);
        if (value.size() == 0) $fatal(1, "the parameter file %s holds no parameter", path);
    endfunction

    function automatic bit has(string name);
        return value.exists(name);
    endfunction

    function automatic real get(string name);
        if (!value.exists(name))
            $fatal(1, "parameter %s is missing from %s", name, source);
        return value[name];
    endfunction

    function automatic real get_or(string name, real fallback);
        return value.exists(name) ? value[name] : fallback;
    endfunction

    function automatic real get_positive(string name);
        real number = get(name);
        if (number <= 0) $fatal(1, "parameter %s must be positive, not %g", name, number);
        return number;
    endfunction

    function automatic int get_int(string name);
        real number = get(name);
        if (number != $rtoi(number))
            $fatal(1, "parameter %s must be a whole number, not %g", name, number);
        return $rtoi(number);
    endfunction

    // Read one code's current of one polarity ("up" or "dn") against vctrl. Without icp_n the file gives
    // the current at Vmid alone, which then holds at every vctrl.
    function automatic int pump_line(string polarity, int code, output real volts[PUMP_POINTS],
                                     output real amps[PUMP_POINTS]);
        int count;
        volts = '{default: 0.0};
        amps = '{default: 0.0};
        amps[0] = get_positive($sformatf("icp_%s_c%0d", polarity, code));
        if (!has("icp_n")) begin
            if (has("icp_v0")) $fatal(1, "the pump table has points but no icp_n");
            return 1;
        end
        count = get_int("icp_n");
        if (count < 2 || count > PUMP_POINTS)
            $fatal(1, "icp_n must be 2 to %0d, not %0d", PUMP_POINTS, count);
        if (has($sformatf("icp_v%0d", count)) || has($sformatf("icp_%s_c%0d_i%0d", polarity, code, count)))
            $fatal(1, "the pump table has more points than icp_n = %0d", count);
        for (int k = 0; k < count; k++) begin
            volts[k] = get($sformatf("icp_v%0d", k));
            amps[k] = get_positive($sformatf("icp_%s_c%0d_i%0d", polarity, code, k));
            if (k > 0 && volts[k] <= volts[k - 1])
                $fatal(1, "icp_v%0d must lie above icp_v%0d", k, k - 1);
        end
        return count;
    endfunction

    // Interpolate a pump line at vctrl, holding the end currents beyond its first and last points
    function automatic real line_current(real volts[PUMP_POINTS], real amps[PUMP_POINTS], int count,
                                         real at_v);
        if (count == 1 || at_v <= volts[0]) return amps[0];
        if (at_v >= volts[count - 1]) return amps[count - 1];
        for (int k = 1; k < count; k++)
            if (at_v <= volts[k])
                return amps[k - 1] + (amps[k] - amps[k - 1]) * (at_v - volts[k - 1]) / (volts[k] - volts[k - 1]);
        return amps[count - 1];
    endfunction

    function automatic real pump_current(string polarity, int code, real at_v);
        real volts[PUMP_POINTS];
        real amps[PUMP_POINTS];
        int count = pump_line(polarity, code, volts, amps);
        return line_current(volts, amps, count, at_v);
    endfunction

    function automatic void set(string name, real number);
        if (!is_known(name)) $fatal(1, "unknown parameter '%s'", name);
        value[name] = number;
    endfunction

endpackage
