`timescale 1ns / 1ps

// Self-check of the model against the closed-form response of its linear equations, which holds
// for TA curves without curvature; every point must agree in gain and phase
module genshade_check;

  `include "sine.svh"

  localparam real GAIN_TOLERANCE = 0.0025;
  localparam real PHASE_TOLERANCE_DEG = 0.25;
  localparam real AMPLITUDE = 10e-3;
  localparam real SETTLE = 10e-3;
  localparam real WINDOW = 2e-3;
  localparam int POINTS = 7;
  real frequencies [POINTS];

  // complex arithmetic on (re, im) pairs
  task automatic multiply(input real ar, ai, br, bi, output real re, im);
    re = ar * br - ai * bi;
    im = ar * bi + ai * br;
  endtask

  task automatic divide(input real ar, ai, br, bi, output real re, im);
    real size;
    size = br * br + bi * bi;
    re = (ar * br + ai * bi) / size;
    im = (ai * br - ar * bi) / size;
  endtask

  // follower gain of DDA k from its minus side with its own feedback closed; the plus side's
  // gain is dda_balance times this
  task automatic follower(input int k, input real w, output real re, im);
    real loop_gain;
    loop_gain = dut.dda_gain[k] * dut.dda_div[k] * (k <= 2 ? 0.5 : 1.0);
    divide(loop_gain, 0, 1 + loop_gain, w / (2 * PI * dut.dda_pole[k]), re, im);
  endtask

  // vout / vin at s = jw, from the node equations with TAs of slope g - jw cx
  task automatic expected(input real w, output real re, im);
    real t1r, t1i, t2r, t2i, t3r, t3i, t4r, t4i, p2r, p2i;
    real k1r, k1i, k2r, k2i, z1r, z1i, z2r, z2i, yr, yi, ar, ai, br, bi, g3, g4;

    follower(1, w, t1r, t1i);
    follower(2, w, t2r, t2i);
    follower(3, w, t3r, t3i);
    follower(4, w, t4r, t4i);
    p2r = dut.dda_balance[2] * t2r;
    p2i = dut.dda_balance[2] * t2i;
    t3r *= dut.dda_balance[3];
    t3i *= dut.dda_balance[3];
    t4r *= dut.dda_balance[4];
    t4i *= dut.dda_balance[4];

    // shadow stages, va = K w
    g3 = dut.ta_g[3] * ictl_f / dut.ta3_ictl;
    g4 = dut.ta_g[4] * ictl_q / dut.ta4_ictl;
    divide(g3 + 1 / dut.r_s1, -w * dut.ta_cx[3], 1 / dut.ta_ro[3] + 1 / dut.r_s1, w * dut.c_va1, k1r, k1i);
    divide(g4 + 1 / dut.r_s2, -w * dut.ta_cx[4], 1 / dut.ta_ro[4] + 1 / dut.r_s2, w * dut.c_va2, k2r, k2i);

    // v1 = Z1 i1, with C1 behind its series resistor
    divide(0, w * dut.c1, 1, w * dut.r_lead * dut.c1, yr, yi);
    divide(1, 0, yr + 1 / dut.ta_ro[1], yi + w * dut.c_v1, z1r, z1i);
    multiply(z1r, z1i, dut.ta_g[1], -w * dut.ta_cx[1], z1r, z1i);

    // vo = Z2 i2
    divide(1, 0, 1 / dut.ta_ro[2], w * (dut.c2 + dut.c_vo), z2r, z2i);
    multiply(z2r, z2i, dut.ta_g[2], -w * dut.ta_cx[2], z2r, z2i);

    // loop: P2 Z1 y1 T1 K1 T3 + T2 K2 T4, where P2 is x2's plus-side gain
    multiply(z1r, z1i, t1r, t1i, ar, ai);
    multiply(ar, ai, k1r, k1i, ar, ai);
    multiply(ar, ai, t3r, t3i, ar, ai);
    multiply(ar, ai, p2r, p2i, ar, ai);
    multiply(k2r, k2i, t4r, t4i, br, bi);
    multiply(br, bi, t2r, t2i, br, bi);
    ar += br;
    ai += bi;

    // H = T3 Z2 y2 P2 / (1 + Z2 y2 loop)
    multiply(z2r, z2i, ar, ai, ar, ai);
    multiply(z2r, z2i, p2r, p2i, br, bi);
    multiply(br, bi, t3r, t3i, br, bi);
    divide(br, bi, 1 + ar, ai, re, im);
  endtask

  initial begin
    real measured_re, measured_im, expected_re, expected_im, gain_error, phase_error;
    real measured_phase, expected_phase;
    bit failed;

    frequencies = '{200.0, 400.0, 700.0, 1000.0, 1400.0, 2500.0, 5000.0};
    #1;
    ictl_f = dut.ta3_ictl;
    ictl_q = dut.ta4_ictl;
    for (int k = 1; k <= 4; k++)
      for (int n = 2; n <= 7; n++)
        if (dut.ta_a[k][n] != 0)
          $fatal(1, "genshade_check: ta%0d_a%0d is %g, the check needs straight TA curves", k, n, dut.ta_a[k][n]);

    $display("genshade_check on %s", dut.path);
    $display("%10s %12s %12s %9s %10s %10s %9s", "f_hz", "gain", "expected", "err_pct", "phase_deg", "expected", "err_deg");
    failed = 0;
    for (int i = 0; i < POINTS; i++) begin
      tone[0] = frequencies[i];
      tone_response(1, frequencies[i], AMPLITUDE, SETTLE, WINDOW);
      measured_re = gain_re[0];
      measured_im = gain_im[0];
      expected(2 * PI * frequencies[i], expected_re, expected_im);
      gain_error = $sqrt((measured_re ** 2 + measured_im ** 2) / (expected_re ** 2 + expected_im ** 2)) - 1;
      measured_phase = $atan2(measured_im, measured_re) * 180 / PI;
      expected_phase = $atan2(expected_im, expected_re) * 180 / PI;
      phase_error = measured_phase - expected_phase;
      phase_error -= 360 * $floor((phase_error + 180) / 360);
      $display("%10.1f %12.6f %12.6f %9.4f %10.4f %10.4f %9.4f", frequencies[i], $sqrt(measured_re ** 2 + measured_im ** 2),
               $sqrt(expected_re ** 2 + expected_im ** 2), 100 * gain_error, measured_phase, expected_phase, phase_error);
      if (!(gain_error < GAIN_TOLERANCE && gain_error > -GAIN_TOLERANCE && phase_error < PHASE_TOLERANCE_DEG
            && phase_error > -PHASE_TOLERANCE_DEG))
        failed = 1;
    end
    if (failed) $fatal(1, "genshade_check: FAIL, a point is off by more than %.2f%% or %.2f deg", 100 * GAIN_TOLERANCE, PHASE_TOLERANCE_DEG);
    $display("genshade_check: PASS");
    $finish;
  end

endmodule
