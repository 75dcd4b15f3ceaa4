`timescale 1ns / 1ps

// Large-signal record of the model: a sine at +freq and +amplitude, then vout against time over
// whole periods, as "time vout" lines for the THD measurement
module genshade_thd;

  `include "sine.svh"

  // The settle of 20 ms is seven envelope time constants (2Q / w0) at a 300 Hz centre and Q of
  // 2.5, and thirty at the nominal 1 kHz.
  localparam real SETTLE = 20e-3;
  localparam int PERIODS = 10;
  localparam int POINTS_PER_PERIOD = 256;

  initial begin
    string out_path;
    int out, every, position;
    longint settle_steps, record_steps;
    real frequency, amplitude, settle, periods, turn_re, turn_im, turned, phasor_re, phasor_im;

    out_path = file_plusarg("out");
    #1;
    frequency = real_plusarg("freq", -1);
    amplitude = real_plusarg("amplitude", -1);
    settle = real_plusarg("settle", SETTLE);
    periods = real_plusarg("periods", PERIODS);
    ictl_f = real_plusarg("ictl_f", dut.ta3_ictl);
    ictl_q = real_plusarg("ictl_q", dut.ta4_ictl);
    if (!(frequency > 0)) $fatal(1, "give the tone as +freq=HZ");
    if (!(amplitude > 0)) $fatal(1, "give the tone's peak as +amplitude=V");
    if (settle < 0 || periods < 1) $fatal(1, "settle must not be negative and periods must be at least 1");

    // whole periods, and at least POINTS_PER_PERIOD points in each
    every = int'($floor(1 / (frequency * STEP * POINTS_PER_PERIOD)));
    if (every < 1) $fatal(1, "%g Hz is too fast for %0d points a period at a %g s step", frequency, POINTS_PER_PERIOD, STEP);
    settle_steps = longint'($ceil(settle / STEP));
    record_steps = longint'($ceil($ceil(periods) / (frequency * STEP)));

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);

    // one phasor step per model step: a $sin call per step would cost more than the model
    turn_re = $cos(2 * PI * frequency * STEP);
    turn_im = $sin(2 * PI * frequency * STEP);
    phasor_re = 1;
    phasor_im = 0;
    position = 0;
    for (longint n = 0; n <= settle_steps + record_steps; n++) begin
      @(negedge clk);
      if (n > settle_steps) begin
        if (position == 0) $fdisplay(out, "%.12e %.12e", n * STEP, vout);
        position = position == every - 1 ? 0 : position + 1;
      end
      vin = amplitude * phasor_im;
      turned = phasor_re * turn_re - phasor_im * turn_im;
      phasor_im = phasor_im * turn_re + phasor_re * turn_im;
      phasor_re = turned;
    end
    $fclose(out);
    $finish;
  end

endmodule
