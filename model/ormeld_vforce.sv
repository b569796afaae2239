// Control-voltage forcing

module ormeld_vforce (
    input  int  params_serial,
    input  bit  force_mid,
    input  bit  cal_up,
    input  bit  cal_dn,
    output real g_force_s,
    output real v_source_v
);
    timeunit 1ns;
    timeprecision 1fs;

    localparam int CAL_CODE = 14;

    real v_mid_v;
    real r_force_ohm;
    real r_minus_ohm;
    real r_plus_ohm;
    bit loaded;

    // Take the source resistance seen by each pump direction from the measured steps and the pump's
    // current at each forced voltage, so that vctrl settles exactly at v_minus_v and v_plus_v with the
    // pump at the calibration code
    always @(params_serial) begin
        if (params_serial > 0) begin
            real v_minus_v;
            real v_plus_v;
            v_minus_v = block_params::get("v_minus_v");
            v_plus_v = block_params::get("v_plus_v");
            v_mid_v = block_params::get_positive("v_mid_v");
            r_force_ohm = block_params::get_positive("r_force_ohm");
            if (!(v_minus_v < v_mid_v && v_mid_v < v_plus_v))
                $fatal(1, "v_minus_v %g, v_mid_v %g and v_plus_v %g must rise in that order",
                       v_minus_v, v_mid_v, v_plus_v);
            r_minus_ohm = (v_mid_v - v_minus_v) / block_params::pump_current("dn", CAL_CODE, v_minus_v);
            r_plus_ohm = (v_plus_v - v_mid_v) / block_params::pump_current("up", CAL_CODE, v_plus_v);
            loaded = 1'b1;
        end
    end

    always_comb begin
        v_source_v = v_mid_v;
        if (!loaded || !force_mid)
            g_force_s = 0.0;
        else if (cal_dn && !cal_up)
            g_force_s = 1.0 / r_minus_ohm;
        else if (cal_up && !cal_dn)
            g_force_s = 1.0 / r_plus_ohm;
        else
            g_force_s = 1.0 / r_force_ohm;
    end

endmodule
