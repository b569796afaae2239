// Third-order loop filter

module ormeld_filter (
    input  int  params_serial,
    input  bit  ref_clk,
    input  bit  hold,
    input  real i_pump_a,
    input  real g_force_s,
    input  real v_source_v,
    output real v_ctrl_v,
    output real v_zero_v,
    output real v_tune_v,
    output real segment_start_s,
    output real segment_offset_v,
    output real segment_slope_v_per_s,
    output real segment_amplitude_v[3],
    output real segment_rate_per_s[3],
    output int  segment_serial
);
    timeunit 1ns;
    timeprecision 1fs;

    // Nodes are vctrl, the zero node between R1 and C1, and vtune
    localparam int CTRL = 0;
    localparam int ZERO = 1;
    localparam int TUNE = 2;

    // The pump's source or sink leaves compliance at a rail, modelled as 1 ohm to that rail
    localparam real G_RAIL_S = 1.0;

    real vdd_v;
    real g1_s;
    real g3_s;
    real root_cap[3];
    real node_v[3];
    real state_time_s;
    bit loaded;
    int loaded_serial;

    // Applied drive, held until the next update
    real g_ctrl_s;
    real injected_a;
    bit rail_high;
    bit rail_low;
    bit held;

    // Modes of the scaled conductance matrix: x = C^-1/2 Q z, dz/dt = -rate z + beta
    real rate[3];
    real basis[3][3];
    real beta[3];
    real modes_g_s;

    // Copy $realtime before scaling it, because Verilator truncates it to whole units in a product
    function automatic real now_s();
        real t_ns;
        t_ns = $realtime;
        return t_ns * 1e-9;
    endfunction

    // Integral of exp(-rate t) over [0, tau]
    function automatic real relax_integral(real rate_per_s, real tau_s);
        real x = rate_per_s * tau_s;
        if (rate_per_s == 0.0) return tau_s;
        if (x < 1e-8) return tau_s * (1.0 - x / 2.0);
        return (1.0 - $exp(-x)) / rate_per_s;
    endfunction

    // Diagonalise C^-1/2 G C^-1/2 by Jacobi rotations
    function automatic void build_modes(real g_ctrl);
        real a[3][3];
        real v[3][3];
        real g[3][3];
        int smallest = 0;
        g = '{'{g1_s + g3_s + g_ctrl, -g1_s, -g3_s}, '{-g1_s, g1_s, 0.0}, '{-g3_s, 0.0, g3_s}};
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 3; j++) begin
                a[i][j] = g[i][j] / (root_cap[i] * root_cap[j]);
                v[i][j] = (i == j) ? 1.0 : 0.0;
            end

        for (int sweep = 0; sweep < 30; sweep++) begin
            real off = a[0][1] * a[0][1] + a[0][2] * a[0][2] + a[1][2] * a[1][2];
            real diagonal = a[0][0] * a[0][0] + a[1][1] * a[1][1] + a[2][2] * a[2][2];
            if (off <= 1e-34 * diagonal) break;
            for (int p = 0; p < 2; p++)
                for (int q = p + 1; q < 3; q++) begin
                    real theta;
                    real t;
                    real c;
                    real s;
                    if (a[p][q] == 0.0) continue;
                    theta = (a[q][q] - a[p][p]) / (2.0 * a[p][q]);
                    t = theta >= 0.0 ? 1.0 / (theta + $sqrt(theta * theta + 1.0))
                                     : -1.0 / (-theta + $sqrt(theta * theta + 1.0));
                    c = 1.0 / $sqrt(t * t + 1.0);
                    s = t * c;
                    for (int k = 0; k < 3; k++) begin
                        real akp = a[k][p];
                        real akq = a[k][q];
                        a[k][p] = c * akp - s * akq;
                        a[k][q] = s * akp + c * akq;
                    end
                    for (int k = 0; k < 3; k++) begin
                        real apk = a[p][k];
                        real aqk = a[q][k];
                        a[p][k] = c * apk - s * aqk;
                        a[q][k] = s * apk + c * aqk;
                    end
                    for (int k = 0; k < 3; k++) begin
                        real vkp = v[k][p];
                        real vkq = v[k][q];
                        v[k][p] = c * vkp - s * vkq;
                        v[k][q] = s * vkp + c * vkq;
                    end
                end
        end

        for (int k = 0; k < 3; k++) begin
            rate[k] = a[k][k];
            if (rate[k] < rate[smallest]) smallest = k;
        end
        basis = v;

        // With nothing to ground the network only integrates, so pin that mode to exactly zero
        if (g_ctrl == 0.0) rate[smallest] = 0.0;
        modes_g_s = g_ctrl;
    endfunction

    function automatic void to_modes(output real z[3]);
        for (int k = 0; k < 3; k++) begin
            z[k] = 0.0;
            for (int i = 0; i < 3; i++) z[k] += basis[i][k] * root_cap[i] * node_v[i];
        end
    endfunction

    function automatic void from_modes(input real z[3]);
        for (int i = 0; i < 3; i++) begin
            node_v[i] = 0.0;
            for (int k = 0; k < 3; k++) node_v[i] += basis[i][k] * z[k] / root_cap[i];
        end
    endfunction

    // Move the state exactly over an interval of constant drive
    function automatic void advance(real tau_s);
        real z[3];
        if (tau_s <= 0.0) return;
        to_modes(z);
        for (int k = 0; k < 3; k++)
            z[k] = z[k] * $exp(-rate[k] * tau_s) + beta[k] * relax_integral(rate[k], tau_s);
        from_modes(z);
    endfunction

    // Pick the drive from the pump, the forcing source and the rail clamps
    function automatic void apply_drive();
        real g_rail = (rail_high || rail_low) ? G_RAIL_S : 0.0;
        real v_rail = rail_high ? vdd_v : 0.0;
        real current_a = i_pump_a;
        if (rail_high && current_a > 0.0) current_a = 0.0;
        if (rail_low && current_a < 0.0) current_a = 0.0;
        g_ctrl_s = g_force_s + g_rail;
        injected_a = current_a + g_force_s * v_source_v + g_rail * v_rail;
        if (g_ctrl_s != modes_g_s) build_modes(g_ctrl_s);
        for (int k = 0; k < 3; k++) beta[k] = basis[CTRL][k] * injected_a / root_cap[CTRL];
    endfunction

    // Engage a clamp when the pump drives vctrl past a rail, and release it when it stops
    function automatic bit check_rails();
        bit was_high = rail_high;
        bit was_low = rail_low;
        if (node_v[CTRL] > vdd_v && i_pump_a > 0.0) rail_high = 1'b1;
        if (node_v[CTRL] < 0.0 && i_pump_a < 0.0) rail_low = 1'b1;
        if (rail_high && i_pump_a <= 0.0) rail_high = 1'b0;
        if (rail_low && i_pump_a >= 0.0) rail_low = 1'b0;
        if (node_v[CTRL] > vdd_v) node_v[CTRL] = vdd_v;
        if (node_v[CTRL] < 0.0) node_v[CTRL] = 0.0;
        return rail_high != was_high || rail_low != was_low;
    endfunction

    // Publish vtune from now on as offset + slope t + sum of decaying terms
    function automatic void publish(real t_s);
        real z[3];
        real w;
        to_modes(z);
        segment_start_s = t_s;
        segment_offset_v = 0.0;
        segment_slope_v_per_s = 0.0;
        for (int k = 0; k < 3; k++) begin
            w = basis[TUNE][k] / root_cap[TUNE];
            if (held) begin
                segment_amplitude_v[k] = 0.0;
                segment_rate_per_s[k] = 0.0;
            end else if (rate[k] == 0.0) begin
                segment_offset_v += w * z[k];
                segment_slope_v_per_s += w * beta[k];
                segment_amplitude_v[k] = 0.0;
                segment_rate_per_s[k] = 0.0;
            end else begin
                segment_offset_v += w * beta[k] / rate[k];
                segment_amplitude_v[k] = w * (z[k] - beta[k] / rate[k]);
                segment_rate_per_s[k] = rate[k];
            end
        end
        if (held) segment_offset_v = node_v[TUNE];
        v_ctrl_v = node_v[CTRL];
        v_zero_v = node_v[ZERO];
        v_tune_v = node_v[TUNE];
        segment_serial++;
    endfunction

    function automatic void load();
        g1_s = 1.0 / block_params::get_positive("r1_ohm");
        g3_s = 1.0 / block_params::get_positive("r3_ohm");
        root_cap[CTRL] = $sqrt(block_params::get_positive("c2_f"));
        root_cap[ZERO] = $sqrt(block_params::get_positive("c1_f"));
        root_cap[TUNE] = $sqrt(block_params::get_positive("c3_f")
                               + block_params::get("c_varactor_f"));
        vdd_v = block_params::get_positive("vdd");
        if (block_params::get("c_varactor_f") < 0) $fatal(1, "c_varactor_f must not be negative");
        build_modes(g_ctrl_s);
    endfunction

    // Start from the preset of a comparison run, or from a discharged filter
    function automatic void preset();
        if (block_params::get_or("preset", 0) == 1) begin
            node_v[CTRL] = block_params::get("preset_v_ctrl");
            node_v[ZERO] = block_params::get("preset_v_zero");
            node_v[TUNE] = block_params::get("preset_v_tune");
        end else begin
            node_v = '{0.0, 0.0, 0.0};
        end
    endfunction

    // Update on every change of drive, moving the state first with the drive held so far
    always @(i_pump_a, g_force_s, v_source_v, hold, params_serial) begin
        real t_s;
        t_s = now_s();
        if (params_serial > 0) begin
            if (loaded && !held) advance(t_s - state_time_s);
            state_time_s = t_s;
            if (params_serial != loaded_serial) begin
                load();
                if (!loaded) preset();
                loaded = 1'b1;
                loaded_serial = params_serial;
            end
            held = hold;
            if (held) begin
                preset();
                rail_high = 1'b0;
                rail_low = 1'b0;
            end else begin
                void'(check_rails());
            end
            apply_drive();
            publish(t_s);
        end
    end

    // Watch the rails once a reference cycle, which bounds the overshoot while the pump is held on
    always @(posedge ref_clk) begin
        real t_s;
        t_s = now_s();
        if (loaded && !held) begin
            advance(t_s - state_time_s);
            state_time_s = t_s;
            if (check_rails()) begin
                apply_drive();
                publish(t_s);
            end else begin
                v_ctrl_v = node_v[CTRL];
                v_zero_v = node_v[ZERO];
                v_tune_v = node_v[TUNE];
            end
        end
    end

endmodule
