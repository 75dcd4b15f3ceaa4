`timescale 1ns / 1ps

// Self-check of the oscillator mode with the amplitude block off. With A2 = 1 the model must
// oscillate at the filter's centre for the same control currents, taken from the closed form, and
// with A2 above 1 its envelope must grow at the rate of the characteristic equation,
// (A2 - 1) g2 / (2 C2), more than the rate at A2 = 1. Both runs start from a seed on C2.
module genshade_osc_check;
  `include "sine.svh"
  `include "closed_form.svh"

  // seed on C2 of the .noise rms at out, and A2 - 1 of the growth run
  localparam real SEED = 0.2e-3;
  localparam real EXCESS = 0.1;
  localparam real SKIP = 3e-3;
  localparam real DURATION = 30e-3;
  localparam int MAX_EVENTS = 4096;
  localparam real FREQUENCY_TOLERANCE = 0.0025;
  localparam real GROWTH_TOLERANCE = 0.02;

  real crossing [MAX_EVENTS], peak_time [MAX_EVENTS], peak [MAX_EVENTS];
  int crossings, peaks;

  // filter centre, where the closed form's phase passes through zero
  task automatic filter_centre(output real w);
    real low, high, re, im;
    low = 0.5 * $sqrt(dut.ta_g[1] * dut.ta_g[2] * (1 + dut.ta_g[3] * dut.r_s1 * ictl_f / dut.ta3_ictl) / (dut.c1 * dut.c2));
    high = 4 * low;
    repeat (60) begin
      w = $sqrt(low * high);
      expected(w, re, im);
      if ($atan2(im, re) > 0) low = w;
      else high = w;
    end
  endtask

  // oscillator mode from vo = SEED, recording the rising crossings of out and the peak of each
  // half cycle
  task automatic run(input real ictl_q_set);
    real last, here, largest, largest_time, now;
    ictl_q = ictl_q_set;
    osc = 1;
    amp_enable = 0;
    @(negedge clk);
    dut.v1 = 0;
    dut.vc1 = 0;
    dut.va1 = 0;
    dut.va2 = 0;
    dut.w1 = 0;
    dut.w2 = 0;
    dut.w3 = 0;
    dut.w4 = 0;
    dut.w_last = '{0, 0, 0, 0};
    dut.vo = SEED;
    crossings = 0;
    peaks = 0;
    last = 0;
    largest = 0;
    largest_time = 0;
    for (longint n = 1; n * STEP <= DURATION; n++) begin
      @(negedge clk);
      here = vout;
      now = n * STEP;
      if (now > SKIP) begin
        if (last < 0 && here >= 0 && crossings < MAX_EVENTS) crossing[crossings++] = now - STEP * here / (here - last);
        if ((last < 0) != (here < 0)) begin
          if (largest > 0 && peaks < MAX_EVENTS) begin
            peak_time[peaks] = largest_time;
            peak[peaks++] = largest;
          end
          largest = 0;
        end
        if ((here < 0 ? -here : here) > largest) begin
          largest = here < 0 ? -here : here;
          largest_time = now;
        end
      end
      last = here;
    end
    // the first half cycle after the skip is a part of one
    if (peaks < 8 || crossings < 3) $fatal(1, "genshade_osc_check: FAIL, %0d crossings and %0d half cycles, no oscillation", crossings, peaks);
  endtask

  function automatic real frequency();
    return (crossings - 1) / (crossing[crossings - 1] - crossing[0]);
  endfunction

  // slope of a straight fit of the log peaks against time, leaving out the first half cycle
  function automatic real growth();
    real n, sx, sy, sxx, sxy, y;
    n = 0;
    sx = 0;
    sy = 0;
    sxx = 0;
    sxy = 0;
    for (int i = 1; i < peaks; i++) begin
      y = $ln(peak[i]);
      n += 1;
      sx += peak_time[i];
      sy += y;
      sxx += peak_time[i] * peak_time[i];
      sxy += peak_time[i] * y;
    end
    return (n * sxy - sx * sy) / (n * sxx - sx * sx);
  endfunction

  initial begin
    real sustain, w_filter, f_filter, f_expected, c2_osc, f_osc, sigma_sustain, sigma_excess, sigma_expected, frequency_error, growth_error;

    #1;
    ictl_f = real_plusarg("ictl_f", dut.ta3_ictl);
    for (int k = 1; k <= 4; k++)
      for (int n = 2; n <= 7; n++)
        if (dut.ta_a[k][n] != 0)
          $fatal(1, "genshade_osc_check: ta%0d_a%0d is %g, the check needs straight TA curves", k, n, dut.ta_a[k][n]);
    if (dut.cc_v1 != 0 || dut.cc_va2 != 0)
      $fatal(1, "genshade_osc_check: the closed form leaves out x2's bulk coupling, give cc_v1 and cc_va2 as 0");

    // A2 = g4 R_S2 = 1
    sustain = dut.ta4_ictl / (dut.ta_g[4] * dut.r_s2);
    ictl_q = sustain;
    filter_centre(w_filter);
    f_filter = w_filter / (2 * PI);

    run(sustain);
    f_osc = frequency();
    sigma_sustain = growth();
    run((1 + EXCESS) * sustain);
    sigma_excess = growth();
    // the mode cell opens part of C2 in oscillator mode, which lifts the oscillator over the filter
    c2_osc = dut.c2 * (1 - dut.C2_OPEN_OSC) + dut.c_vo;
    f_expected = f_filter * $sqrt((dut.c2 + dut.c_vo) / c2_osc);
    sigma_expected = EXCESS * dut.ta_g[2] / (2 * c2_osc);

    frequency_error = f_osc / f_expected - 1;
    growth_error = (sigma_excess - sigma_sustain) / sigma_expected - 1;
    $display("genshade_osc_check on %s", dut.path);
    $display("filter centre %.3f Hz, with C2 as the mode cell leaves it %.3f Hz, oscillator at A2 = 1 %.3f Hz, error %.4f%%",
             f_filter, f_expected, f_osc, 100 * frequency_error);
    $display("growth at A2 = 1 %.3f /s, at A2 = %.2f %.3f /s, difference %.3f /s against %.3f /s from the equation, error %.3f%%",
             sigma_sustain, 1 + EXCESS, sigma_excess, sigma_excess - sigma_sustain, sigma_expected, 100 * growth_error);
    if (!(frequency_error < FREQUENCY_TOLERANCE && frequency_error > -FREQUENCY_TOLERANCE))
      $fatal(1, "genshade_osc_check: FAIL, the oscillator is %.3f%% off the filter's centre with C2 as the mode cell leaves it", 100 * frequency_error);
    if (!(growth_error < GROWTH_TOLERANCE && growth_error > -GROWTH_TOLERANCE))
      $fatal(1, "genshade_osc_check: FAIL, the growth rate is %.3f%% off the equation's", 100 * growth_error);
    $display("genshade_osc_check: PASS");
    $finish;
  end

endmodule
