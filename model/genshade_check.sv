`timescale 1ns / 1ps

// Self-check of the model against the closed-form response of its linear equations, which holds
// for TA curves without curvature; every point must agree in gain and phase
module genshade_check;

  `include "sine.svh"
  `include "closed_form.svh"

  localparam real GAIN_TOLERANCE = 0.0025;
  localparam real PHASE_TOLERANCE_DEG = 0.25;
  localparam real AMPLITUDE = 10e-3;
  localparam real SETTLE = 10e-3;
  localparam real WINDOW = 2e-3;
  localparam int POINTS = 7;
  real frequencies [POINTS];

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
    if (dut.cc_v1 != 0 || dut.cc_va2 != 0)
      $fatal(1, "genshade_check: the closed form leaves out x2's bulk coupling, give cc_v1 and cc_va2 as 0");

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
