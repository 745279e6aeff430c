// Parameters of the real-number model, read from one parameter file, and the interpolation they need.
`timescale 1ns / 1fs

package wurtx_model_pkg;

    localparam int BAND_COUNT = 32;
    localparam int MAX_POINTS = 64;
    localparam int MAX_TOKENS = 2 * MAX_POINTS + 8;

    // PARAMETERS
    real vdd, vmid, window, fref;
    real c1, r2, c2, r3, c3, cvar;
    real pfd_dead_s;
    int  pump_points;
    real pump_phase_s[0:MAX_POINTS-1];
    real pump_charge_c[0:MAX_POINTS-1];
    int  band_points[0:BAND_COUNT-1];
    real band_vctrl[0:BAND_COUNT-1][0:MAX_POINTS-1];
    real band_freq[0:BAND_COUNT-1][0:MAX_POINTS-1];

    // TOKENIZER
    string tokens[0:MAX_TOKENS-1];
    int    token_count;

    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    task automatic split(input string line);
        int start;
        byte character;
        bit comment;
        token_count = 0;
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            character = (i < line.len()) ? line[i] : " ";
            comment = character == "#";
            if (comment) character = " ";
            if (is_space(character)) begin
                if (start >= 0) begin
                    if (token_count == MAX_TOKENS)
                        $fatal(1, "model parameters: more than %0d items on a line", MAX_TOKENS);
                    tokens[token_count] = line.substr(start, i - 1);
                    token_count++;
                    start = -1;
                end
            end else if (start < 0) begin
                start = i;
            end
            if (comment) break;
        end
    endtask

    // The string method atoreal() reads garbage as 0, so every number is checked by hand first.
    function automatic bit is_number(input string text);
        int digits, position;
        byte character;
        bit exponent;
        digits = 0;
        exponent = 0;
        position = 0;
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++) begin
            character = text[i];
            if (character >= "0" && character <= "9") begin
                if (!exponent) digits++;
            end else if (character == "+" || character == "-") begin
                if (!(i == 0 || text[i-1] == "e" || text[i-1] == "E")) return 0;
            end else if (character == "e" || character == "E") begin
                if (exponent || digits == 0 || i == text.len() - 1) return 0;
                exponent = 1;
            end else if (character == ".") begin
                if (exponent) return 0;
                position++;
                if (position > 1) return 0;
            end else begin
                return 0;
            end
        end
        return digits > 0;
    endfunction

    // A string method called on an array element reads 0 in Icarus 13, so the token is copied first.
    function automatic real number(input string path, input int line_number, input int index);
        string text;
        if (index >= token_count)
            $fatal(1, "%s:%0d: %0d items, expected more", path, line_number, token_count);
        text = tokens[index];
        if (!is_number(text))
            $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, text);
        return text.atoreal();
    endfunction

    function automatic int whole(input string path, input int line_number, input int index);
        real value;
        value = number(path, line_number, index);
        if (value != $floor(value) || value < 0 || value > 1e6)
            $fatal(1, "%s:%0d: '%s' is not a count", path, line_number, tokens[index]);
        return int'(value);
    endfunction

    task automatic expect_count(input string path, input int line_number, input int count);
        if (token_count != count)
            $fatal(1, "%s:%0d: %0d items, expected %0d", path, line_number, token_count, count);
    endtask

    // READER
    task automatic load(input string path);
        int fd, line_number, pending_pump, status, code, points;
        string line, key;
        bit seen_vdd, seen_vmid, seen_window, seen_fref, seen_filter, seen_pump, seen_dead;
        bit seen_band[0:BAND_COUNT-1];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model parameters: cannot open '%s'", path);
        {seen_vdd, seen_vmid, seen_window, seen_fref, seen_filter, seen_pump, seen_dead} = '0;
        for (int code = 0; code < BAND_COUNT; code++) begin
            seen_band[code] = 0;
            band_points[code] = 0;
        end
        pfd_dead_s = 0.0;
        pump_points = 0;
        pending_pump = 0;
        line_number = 0;

        while (!$feof(fd)) begin
            status = $fgets(line, fd);
            if (status == 0) break;
            line_number++;
            split(line);
            if (token_count == 0) continue;

            // Points of the pump curve
            if (pending_pump > 0) begin
                expect_count(path, line_number, 2);
                pump_phase_s[pump_points] = number(path, line_number, 0);
                pump_charge_c[pump_points] = number(path, line_number, 1);
                if (pump_points > 0 && pump_phase_s[pump_points] <= pump_phase_s[pump_points-1])
                    $fatal(1, "%s:%0d: pump phase errors must ascend", path, line_number);
                pump_points++;
                pending_pump--;
                continue;
            end

            key = tokens[0];
            if (key == "vdd") begin
                expect_count(path, line_number, 2);
                if (seen_vdd) $fatal(1, "%s:%0d: vdd given twice", path, line_number);
                vdd = number(path, line_number, 1);
                seen_vdd = 1;
            end else if (key == "vmid") begin
                expect_count(path, line_number, 2);
                if (seen_vmid) $fatal(1, "%s:%0d: vmid given twice", path, line_number);
                vmid = number(path, line_number, 1);
                seen_vmid = 1;
            end else if (key == "window") begin
                expect_count(path, line_number, 2);
                if (seen_window) $fatal(1, "%s:%0d: window given twice", path, line_number);
                window = number(path, line_number, 1);
                seen_window = 1;
            end else if (key == "fref") begin
                expect_count(path, line_number, 2);
                if (seen_fref) $fatal(1, "%s:%0d: fref given twice", path, line_number);
                fref = number(path, line_number, 1);
                seen_fref = 1;
            end else if (key == "filter") begin
                expect_count(path, line_number, 7);
                if (seen_filter) $fatal(1, "%s:%0d: filter given twice", path, line_number);
                c1 = number(path, line_number, 1);
                r2 = number(path, line_number, 2);
                c2 = number(path, line_number, 3);
                r3 = number(path, line_number, 4);
                c3 = number(path, line_number, 5);
                cvar = number(path, line_number, 6);
                if (c1 <= 0 || r2 <= 0 || c2 <= 0 || r3 <= 0 || c3 <= 0 || cvar < 0)
                    $fatal(1, "%s:%0d: filter values must be positive", path, line_number);
                seen_filter = 1;
            end else if (key == "pump") begin
                expect_count(path, line_number, 2);
                if (seen_pump) $fatal(1, "%s:%0d: pump given twice", path, line_number);
                pending_pump = whole(path, line_number, 1);
                if (pending_pump < 2 || pending_pump > MAX_POINTS)
                    $fatal(1, "%s:%0d: the pump curve needs 2 to %0d points", path, line_number, MAX_POINTS);
                seen_pump = 1;
            end else if (key == "band") begin
                if (token_count < 3) $fatal(1, "%s:%0d: band needs a code and a count", path, line_number);
                code = whole(path, line_number, 1);
                points = whole(path, line_number, 2);
                if (code >= BAND_COUNT) $fatal(1, "%s:%0d: band code %0d", path, line_number, code);
                if (seen_band[code]) $fatal(1, "%s:%0d: band %0d given twice", path, line_number, code);
                if (points < 2 || points > MAX_POINTS)
                    $fatal(1, "%s:%0d: a band needs 2 to %0d points", path, line_number, MAX_POINTS);
                expect_count(path, line_number, 3 + 2 * points);
                for (int i = 0; i < points; i++) begin
                    band_vctrl[code][i] = number(path, line_number, 3 + 2 * i);
                    band_freq[code][i] = number(path, line_number, 4 + 2 * i);
                    if (band_freq[code][i] <= 0)
                        $fatal(1, "%s:%0d: band %0d frequency must be positive", path, line_number, code);
                    if (i > 0 && band_vctrl[code][i] <= band_vctrl[code][i-1])
                        $fatal(1, "%s:%0d: band %0d vctrl must ascend", path, line_number, code);
                end
                band_points[code] = points;
                seen_band[code] = 1;
            end else if (key == "pfd_dead_s") begin
                expect_count(path, line_number, 2);
                if (seen_dead) $fatal(1, "%s:%0d: pfd_dead_s given twice", path, line_number);
                pfd_dead_s = number(path, line_number, 1);
                if (pfd_dead_s < 0) $fatal(1, "%s:%0d: pfd_dead_s must not be negative", path, line_number);
                seen_dead = 1;
            end else begin
                $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, key);
            end
        end
        $fclose(fd);

        // Completeness
        if (pending_pump > 0) $fatal(1, "%s: the pump curve lacks %0d points", path, pending_pump);
        if (!seen_vdd) $fatal(1, "%s: vdd is missing", path);
        if (!seen_vmid) $fatal(1, "%s: vmid is missing", path);
        if (!seen_window) $fatal(1, "%s: window is missing", path);
        if (!seen_fref) $fatal(1, "%s: fref is missing", path);
        if (!seen_filter) $fatal(1, "%s: filter is missing", path);
        if (!seen_pump) $fatal(1, "%s: pump is missing", path);
        for (int code = 0; code < BAND_COUNT; code++)
            if (!seen_band[code]) $fatal(1, "%s: band %0d is missing", path, code);
        if (vdd <= 0 || vmid <= 0 || vmid >= vdd || window <= 0 || fref <= 0)
            $fatal(1, "%s: vdd, vmid, window and fref must be positive, with vmid under vdd", path);
    endtask

    // INTERPOLATION
    // Both tables are extended beyond their ends along their end segments.
    function automatic int pump_segment(input real phase_s);
        int index;
        index = 0;
        while (index < pump_points - 2 && phase_s >= pump_phase_s[index + 1]) index++;
        return index;
    endfunction

    function automatic real pump_charge(input real phase_s);
        int i;
        i = pump_segment(phase_s);
        return pump_charge_c[i] + (pump_charge_c[i+1] - pump_charge_c[i]) * (phase_s - pump_phase_s[i])
               / (pump_phase_s[i+1] - pump_phase_s[i]);
    endfunction

    function automatic real pump_gain();
        return (pump_charge_c[pump_points-1] - pump_charge_c[0])
               / (pump_phase_s[pump_points-1] - pump_phase_s[0]);
    endfunction

    function automatic int band_segment(input int code, input real vctrl);
        int index;
        index = 0;
        while (index < band_points[code] - 2 && vctrl >= band_vctrl[code][index + 1]) index++;
        return index;
    endfunction

    function automatic real band_slope(input int code, input int segment);
        return (band_freq[code][segment+1] - band_freq[code][segment])
               / (band_vctrl[code][segment+1] - band_vctrl[code][segment]);
    endfunction

    function automatic real band_frequency(input int code, input real vctrl);
        int i;
        i = band_segment(code, vctrl);
        return band_freq[code][i] + band_slope(code, i) * (vctrl - band_vctrl[code][i]);
    endfunction

    function automatic bit band_outside(input int code, input real vctrl);
        return vctrl < band_vctrl[code][0] || vctrl > band_vctrl[code][band_points[code]-1];
    endfunction

    // EXPONENTIAL HELPERS
    // (exp(rate t) - 1) / rate and its integral over t, by series where rate t is small.
    function automatic real grow(input real rate, input real t);
        real x;
        x = rate * t;
        if (x > -1e-4 && x < 1e-4) return t * (1.0 + x / 2.0 + x * x / 6.0);
        return ($exp(x) - 1.0) / rate;
    endfunction

    function automatic real grow_integral(input real rate, input real t);
        real x;
        x = rate * t;
        if (x > -1e-3 && x < 1e-3) return t * t * (0.5 + x / 6.0 + x * x / 24.0);
        return (grow(rate, t) - t) / rate;
    endfunction

endpackage
