// Oscillator and feedback divider

module ormeld_oscillator (
    input  int       params_serial,
    input  int       segment_serial,
    input  real      segment_start_s,
    input  real      segment_offset_v,
    input  real      segment_slope_v_per_s,
    input  real      segment_amplitude_v[3],
    input  real      segment_rate_per_s[3],
    input  bit [2:0] band,
    input  bit [1:0] swallow,
    input  bit       stop_fb,
    input  bit       hold,
    input  real      first_edge_s,
    output bit       fb,
    output real      f_osc_hz,
    output int       divide_ratio
);
    timeunit 1ns;
    timeprecision 1fs;
    /* verilator lint_off ZERODLY */

    localparam int MAX_POINTS = 64;

    // Quadrature pieces, and the look-ahead before a prediction is renewed
    localparam real STEP_S = 0.5e-9;
    localparam real HORIZON_S = 1e-6;

    // Three-point Gauss-Legendre rule
    localparam real NODE = 0.7745966692414834;
    localparam real OUTER_WEIGHT = 5.0 / 9.0;
    localparam real INNER_WEIGHT = 8.0 / 9.0;

    // fb is high for 2 of the 5 states of the program counter
    localparam real HIGH_SHARE = 0.4;

    real curve_v[8][MAX_POINTS];
    real curve_f[8][MAX_POINTS];
    real curve_slope[8][MAX_POINTS];
    real curve_floor[8];
    int curve_n[8];

    // Segment of vtune in use
    real start_s;
    real offset_v;
    real slope_v_per_s;
    real amplitude_v[3];
    real rate_per_s[3];

    int active_band;
    real phase_cycles;
    real phase_time_s;
    bit divider_high;
    bit waiting_first;
    bit running;
    int generation;
    int loaded_serial;

    // Copy $realtime before scaling it, because Verilator truncates it to whole units in a product
    function automatic real now_s();
        real t_ns;
        t_ns = $realtime;
        return t_ns * 1e-9;
    endfunction

    // End slopes of the monotone cubic, the three-point rule with its overshoot limits
    function automatic real end_slope(real h0, real h1, real m0, real m1);
        real d = ((2.0 * h0 + h1) * m0 - h0 * m1) / (h0 + h1);
        if ((d > 0.0) != (m0 > 0.0) || d == 0.0 || m0 == 0.0) return 0.0;
        if ((m0 > 0.0) != (m1 > 0.0) && d * d > 9.0 * m0 * m0) return 3.0 * m0;
        return d;
    endfunction

    // Slopes of a monotone piecewise cubic (Fritsch and Butland weights)
    function automatic void shape_curve(int b);
        int n = curve_n[b];
        real h[MAX_POINTS];
        real m[MAX_POINTS];
        for (int k = 0; k < n - 1; k++) begin
            h[k] = curve_v[b][k + 1] - curve_v[b][k];
            m[k] = (curve_f[b][k + 1] - curve_f[b][k]) / h[k];
        end
        if (n == 2) begin
            curve_slope[b][0] = m[0];
            curve_slope[b][1] = m[0];
            return;
        end
        for (int k = 1; k < n - 1; k++) begin
            if (m[k - 1] == 0.0 || m[k] == 0.0 || (m[k - 1] > 0.0) != (m[k] > 0.0)) begin
                curve_slope[b][k] = 0.0;
            end else begin
                real w1 = 2.0 * h[k] + h[k - 1];
                real w2 = h[k] + 2.0 * h[k - 1];
                curve_slope[b][k] = (w1 + w2) / (w1 / m[k - 1] + w2 / m[k]);
            end
        end
        curve_slope[b][0] = end_slope(h[0], h[1], m[0], m[1]);
        curve_slope[b][n - 1] = end_slope(h[n - 2], h[n - 3], m[n - 2], m[n - 3]);
    endfunction

    function automatic void load();
        for (int b = 0; b < 8; b++) begin
            string name = $sformatf("curve_b%0d_n", b);
            curve_n[b] = 0;
            if (!block_params::has(name)) begin
                if (block_params::has($sformatf("curve_b%0d_v0", b)))
                    $fatal(1, "band %0d has curve points but no %s", b, name);
                continue;
            end
            curve_n[b] = block_params::get_int(name);
            if (curve_n[b] < 2 || curve_n[b] > MAX_POINTS)
                $fatal(1, "%s must be 2 to %0d, not %0d", name, MAX_POINTS, curve_n[b]);
            if (block_params::has($sformatf("curve_b%0d_v%0d", b, curve_n[b]))
                || block_params::has($sformatf("curve_b%0d_f%0d", b, curve_n[b])))
                $fatal(1, "band %0d has more points than %s = %0d", b, name, curve_n[b]);
            for (int k = 0; k < curve_n[b]; k++) begin
                curve_v[b][k] = block_params::get($sformatf("curve_b%0d_v%0d", b, k));
                curve_f[b][k] = block_params::get_positive($sformatf("curve_b%0d_f%0d", b, k));
                if (k > 0 && curve_v[b][k] <= curve_v[b][k - 1])
                    $fatal(1, "curve_b%0d_v%0d must lie above curve_b%0d_v%0d", b, k, b, k - 1);
            end
            curve_floor[b] = curve_f[b][0];
            for (int k = 1; k < curve_n[b]; k++)
                if (curve_f[b][k] < curve_floor[b]) curve_floor[b] = curve_f[b][k];
            curve_floor[b] = 0.01 * curve_floor[b];
            shape_curve(b);
        end
    endfunction

    // Tuning curve, extended along its end slopes beyond the measured points
    function automatic real frequency(real v);
        int b = active_band;
        int n = curve_n[b];
        int low = 0;
        int high = n - 1;
        real f;
        if (v <= curve_v[b][0]) begin
            f = curve_f[b][0] + curve_slope[b][0] * (v - curve_v[b][0]);
        end else if (v >= curve_v[b][n - 1]) begin
            f = curve_f[b][n - 1] + curve_slope[b][n - 1] * (v - curve_v[b][n - 1]);
        end else begin
            real h;
            real s;
            while (high - low > 1) begin
                int middle = (low + high) / 2;
                if (curve_v[b][middle] <= v) low = middle;
                else high = middle;
            end
            h = curve_v[b][high] - curve_v[b][low];
            s = (v - curve_v[b][low]) / h;
            f = (1.0 + 2.0 * s) * (1.0 - s) * (1.0 - s) * curve_f[b][low]
                + s * (1.0 - s) * (1.0 - s) * h * curve_slope[b][low]
                + s * s * (3.0 - 2.0 * s) * curve_f[b][high]
                + s * s * (s - 1.0) * h * curve_slope[b][high];
        end
        return f > curve_floor[b] ? f : curve_floor[b];
    endfunction

    function automatic real vtune_at(real t_s);
        real tau = t_s - start_s;
        real v = offset_v + slope_v_per_s * tau;
        for (int k = 0; k < 3; k++)
            if (amplitude_v[k] != 0.0) v += amplitude_v[k] * $exp(-rate_per_s[k] * tau);
        return v;
    endfunction

    function automatic real frequency_at(real t_s);
        return frequency(vtune_at(t_s));
    endfunction

    function automatic real cycles_in_piece(real a_s, real b_s);
        real middle = (a_s + b_s) / 2.0;
        real half = (b_s - a_s) / 2.0;
        return half * (OUTER_WEIGHT * frequency_at(middle - half * NODE)
                       + INNER_WEIGHT * frequency_at(middle)
                       + OUTER_WEIGHT * frequency_at(middle + half * NODE));
    endfunction

    // Accumulate phase up to t_s with the segment and band in use
    function automatic void integrate_to(real t_s);
        real a_s = phase_time_s;
        while (a_s < t_s) begin
            real b_s = (t_s - a_s > STEP_S) ? a_s + STEP_S : t_s;
            phase_cycles += cycles_in_piece(a_s, b_s);
            a_s = b_s;
        end
        if (t_s > phase_time_s) phase_time_s = t_s;
    endfunction

    // Time at which the phase reaches target, or the horizon if it does not before then
    function automatic real predict(real target, output bit found);
        real a_s = phase_time_s;
        real p = phase_cycles;
        real limit = phase_time_s + HORIZON_S;
        found = 1'b1;
        if (p >= target) return a_s;
        while (a_s < limit) begin
            real step = (limit - a_s > STEP_S) ? STEP_S : limit - a_s;
            real gain = cycles_in_piece(a_s, a_s + step);
            if (p + gain >= target) begin
                real t_s = a_s + step * (target - p) / gain;
                for (int i = 0; i < 4; i++) begin
                    t_s += (target - p - cycles_in_piece(a_s, t_s)) / frequency_at(t_s);
                    if (t_s < a_s) t_s = a_s;
                    if (t_s > a_s + step) t_s = a_s + step;
                end
                return t_s;
            end
            p += gain;
            a_s += step;
        end
        found = 1'b0;
        return limit;
    endfunction

    task automatic arm(real at_s, bit is_edge);
        int ticket;
        generation++;
        ticket = generation;
        fork
            begin
                if (at_s > now_s()) #((at_s - now_s()) * 1e9);
                if (ticket == generation) fire(is_edge);
            end
        join_none
    endtask

    task automatic schedule();
        bit found;
        real at_s;
        if (!running) return;
        if (waiting_first) begin
            arm(first_edge_s, 1'b1);
            return;
        end
        at_s = predict(divider_high ? HIGH_SHARE * divide_ratio : divide_ratio, found);
        arm(at_s, found);
    endtask

    // The first edge after a preset is placed exactly, and counting starts from it
    task automatic fire(bit is_edge);
        real t_s = now_s();
        if (waiting_first) begin
            waiting_first = 1'b0;
            phase_cycles = 0.0;
            phase_time_s = t_s;
            divider_high = 1'b1;
            divide_ratio = 30 + int'(swallow);
            fb = !stop_fb;
        end else begin
            integrate_to(t_s);
            if (is_edge && !divider_high) begin
                phase_cycles -= divide_ratio;
                divider_high = 1'b1;
                divide_ratio = 30 + int'(swallow);
                fb = !stop_fb;
            end else if (is_edge) begin
                divider_high = 1'b0;
                fb = 1'b0;
            end
        end
        f_osc_hz = frequency_at(t_s);
        schedule();
    endtask

    function automatic void take_segment();
        start_s = segment_start_s;
        offset_v = segment_offset_v;
        slope_v_per_s = segment_slope_v_per_s;
        amplitude_v = segment_amplitude_v;
        rate_per_s = segment_rate_per_s;
    endfunction

    function automatic void check_band();
        if (curve_n[active_band] == 0)
            $fatal(1, "band %0d is selected but the parameter file has no tuning curve for it",
                   active_band);
    endfunction

    // Follow the filter, finishing the old segment before the new one applies
    always @(segment_serial) begin
        real t_s;
        t_s = now_s();
        if (running && !waiting_first) integrate_to(t_s);
        else phase_time_s = t_s;
        take_segment();
        if (running) begin
            f_osc_hz = frequency_at(t_s);
            schedule();
        end
    end

    always @(band) begin
        real t_s;
        t_s = now_s();
        if (running && !waiting_first) integrate_to(t_s);
        active_band = int'(band);
        if (running) begin
            check_band();
            f_osc_hz = frequency_at(t_s);
            schedule();
        end
    end

    // Run once the parameters are in, and restart from the preset edge when a hold ends
    always @(hold, params_serial) begin
        if (params_serial > 0) begin
            if (params_serial != loaded_serial) begin
                if (running && !waiting_first) integrate_to(now_s());
                load();
                loaded_serial = params_serial;
                if (running) begin
                    check_band();
                    schedule();
                end
            end
            if (hold) begin
                running = 1'b0;
                generation++;
                fb = 1'b0;
                divider_high = 1'b0;
            end else if (!running) begin
                running = 1'b1;
                active_band = int'(band);
                check_band();
                waiting_first = block_params::get_or("preset", 0) == 1;
                phase_cycles = 0.0;
                phase_time_s = now_s();
                divide_ratio = 30 + int'(swallow);
                f_osc_hz = frequency_at(phase_time_s);
                schedule();
            end
        end
    end

endmodule
