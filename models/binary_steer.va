`include "constants.vams"
`include "disciplines.vams"

// the buses are scalar pins in the macro's order (CODE4 first), because
// OpenVAF orders a bus's ports from index 0 upward
module binary_steer(VDD, VSS, IREF, PD, CODE4, CODE3, CODE2, CODE1, CODE0,
                    IOUT3, IOUT2, IOUT1, IOUT0, READY);
  inout VDD, VSS, IREF, PD, CODE4, CODE3, CODE2, CODE1, CODE0;
  inout IOUT3, IOUT2, IOUT1, IOUT0, READY;
  electrical VDD, VSS, IREF, PD, CODE4, CODE3, CODE2, CODE1, CODE0;
  electrical IOUT3, IOUT2, IOUT1, IOUT0, READY;
  electrical bias, settle;

  // ladder: step and path resistance at the fit temperature
  parameter real tfit = 27.0;
  parameter real step = 4.56e-3;
  parameter real ladder_offset = 0.0;
  parameter real r_tree = 2.0e3;
  parameter real r_segment = 460.0;
  parameter real tc_rppd = 170e-6;

  // divider pairs
  parameter real n_pair = 1.018;
  parameter real v_offset = 0.0;
  parameter real r_emitter = 0.0;
  parameter real beta = 250.0;

  // mirrors: tail A over IREF, outputs over tail B against ln(G)
  parameter real gain_in = 1.0;
  parameter real out_a0 = 1.0;
  parameter real out_a1 = 0.0;
  parameter real out_a2 = 0.0;

  // random errors of one die
  (* type="instance" *) parameter real vos = 0.0;
  parameter real r_load = 150e3;
  parameter real tc_rhigh = -2300e-6;
  (* type="instance" *) parameter real mismatch0 = 0.0;
  (* type="instance" *) parameter real mismatch1 = 0.0;
  (* type="instance" *) parameter real mismatch2 = 0.0;
  (* type="instance" *) parameter real mismatch3 = 0.0;

  // wake-up
  parameter real tau_bias = 0.6e-6;
  parameter real tau_loop = 0.9e-6;
  parameter real tau_low = 0.5e-6;
  parameter real ready_level = 0.985;
  parameter real ready_width = 2e-3;

  // ready detector: replica compare ratio and window trips on la - lb
  parameter real ratio_mean = 0.95;
  parameter real window_high = 23e-3;
  parameter real window_low = -23e-3;
  parameter real window_step = 0.5e-3;
  (* type="instance" *) parameter real ratio_offset = 0.0;
  (* type="instance" *) parameter real window_offset_high = 0.0;
  (* type="instance" *) parameter real window_offset_low = 0.0;

  // pins
  parameter real r_in = 220e3;
  parameter real i_on = 88e-6;
  parameter real i_off = 40e-9;
  parameter real v_knee = 0.1;
  parameter real v_logic = 0.05;

  real vdd, vt, dtemp, iref, code, off;
  real vc, path, ib, x0, g0, shift, x, core, drop_a, ota, ln_gain, mirror;
  real tau_out, wake, current, loop_error, level, inside;

  analog begin
    vdd = V(VDD, VSS);
    vt = $vt;
    dtemp = $temperature - `P_CELSIUS0 - tfit;

    // reference pin
    I(IREF, VSS) <+ V(IREF, VSS) / r_in;
    iref = max(V(IREF, VSS), 0.0) / r_in;

    // code from the pin levels
    code = 16.0 * 0.5 * (1.0 + tanh((V(CODE4, VSS) - 0.5 * vdd) / v_logic))
      + 8.0 * 0.5 * (1.0 + tanh((V(CODE3, VSS) - 0.5 * vdd) / v_logic))
      + 4.0 * 0.5 * (1.0 + tanh((V(CODE2, VSS) - 0.5 * vdd) / v_logic))
      + 2.0 * 0.5 * (1.0 + tanh((V(CODE1, VSS) - 0.5 * vdd) / v_logic))
      + 0.5 * (1.0 + tanh((V(CODE0, VSS) - 0.5 * vdd) / v_logic));
    off = 0.5 * (1.0 + tanh((V(PD, VSS) - 0.5 * vdd) / v_logic));

    // control voltage from the ladder tap
    path = (r_tree + r_segment * sqrt((code - 16.0) * (code - 16.0) + 1e-4)) * (1.0 + tc_rppd * dtemp);
    ib = gain_in * iref / beta;
    vc = ((code - 16.0) * step + ladder_offset) * ($temperature / (tfit + `P_CELSIUS0)) + ib * path;

    // divider law
    x0 = vc / (n_pair * vt);
    g0 = exp(x0);
    shift = r_emitter * gain_in * iref * tanh(0.5 * x0) * (g0 * g0 + 1.0) / (g0 + 1.0);
    x = (vc - v_offset - shift) / (n_pair * vt);
    core = exp(x);

    // ota offset against the pair A load drop
    drop_a = gain_in * iref * r_load * (1.0 + tc_rhigh * dtemp) / (1.0 + exp(-x));
    ota = 1.0 - vos / max(drop_a, 1e-3);

    ln_gain = ln(max(gain_in * core, 1e-3));
    mirror = out_a0 + out_a1 * ln_gain + out_a2 * ln_gain * ln_gain;

    // wake-up: bias, then the loop and gate lines, slower at low codes
    tau_out = tau_loop + tau_low * (31.0 - code) / 31.0;
    I(bias, VSS) <+ V(bias, VSS) - (1.0 - off);
    I(bias, VSS) <+ tau_bias * ddt(V(bias, VSS));
    I(settle, VSS) <+ V(settle, VSS) - V(bias, VSS);
    I(settle, VSS) <+ tau_out * ddt(V(settle, VSS));
    wake = max(V(settle, VSS), 0.0);

    current = gain_in * core * ota * mirror * iref * wake;
    I(IOUT0, VSS) <+ current * (1.0 + mismatch0) * tanh(max(V(IOUT0, VSS), 0.0) / v_knee);
    I(IOUT1, VSS) <+ current * (1.0 + mismatch1) * tanh(max(V(IOUT1, VSS), 0.0) / v_knee);
    I(IOUT2, VSS) <+ current * (1.0 + mismatch2) * tanh(max(V(IOUT2, VSS), 0.0) / v_knee);
    I(IOUT3, VSS) <+ current * (1.0 + mismatch3) * tanh(max(V(IOUT3, VSS), 0.0) / v_knee);

    I(VDD, VSS) <+ i_off + (i_on - i_off) * V(bias, VSS);

    // ready once the slower state is within its band and la - lb inside the window
    // the replica is taken to trail the outputs by a fixed delay, so a die's
    // ratio moves the settle level at READY in proportion to what is left
    level = 1.0 - (1.0 - ready_level) * (1.0 - ratio_mean - ratio_offset) / (1.0 - ratio_mean);
    loop_error = -(drop_a * (1.0 - wake) + vos * wake);
    inside = 0.5 * (1.0 + tanh((loop_error - window_low - window_offset_low) / window_step))
      * 0.5 * (1.0 + tanh((window_high + window_offset_high - loop_error) / window_step));
    V(READY, VSS) <+ vdd * 0.5 * (1.0 + tanh((V(settle, VSS) - level) / ready_width)) * inside;
  end
endmodule
