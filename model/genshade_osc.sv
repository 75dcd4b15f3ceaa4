`timescale 1ns / 1ps

// Start-up of the oscillator mode. The filter rings under a burst of +burst volts at +burst_freq on
// in until +edge, where osc rises, the burst stops and +seed volts are added on C2. Then time, osc,
// out and out_q every +every steps to +out until +stop.
module genshade_osc;

  `include "sine.svh"

  initial begin
    string out_path;
    int out, every, position;
    real edge_time, stop, seed, burst, burst_freq, turn_re, turn_im, turned, phasor_re, phasor_im;

    out_path = file_plusarg("out");
    #1;
    ictl_f = real_plusarg("ictl_f", dut.ta3_ictl);
    ictl_q = real_plusarg("ictl_q", dut.ta4_ictl);
    seed = real_plusarg("seed", 0);
    burst = real_plusarg("burst", 0);
    burst_freq = real_plusarg("burst_freq", 1e3);
    edge_time = real_plusarg("edge", 1e-3);
    stop = real_plusarg("stop", 80e-3);
    every = int'(real_plusarg("every", 20));
    amp_enable = real_plusarg("amp_enable", 1) != 0;
    if (!(edge_time >= 0 && stop > edge_time && every >= 1)) $fatal(1, "give 0 <= edge < stop and every of at least 1");
    if (!(burst_freq > 0)) $fatal(1, "the burst's frequency must be above zero");

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);

    // the burst as a phasor turned once a step, as in genshade_thd
    turn_re = $cos(2 * PI * burst_freq * STEP);
    turn_im = $sin(2 * PI * burst_freq * STEP);
    phasor_re = 1;
    phasor_im = 0;
    position = 0;
    for (longint n = 1; n * STEP <= stop; n++) begin
      @(negedge clk);
      if (!osc && n * STEP >= edge_time) begin
        osc = 1;
        dut.vo += seed;
      end
      vin = osc ? 0 : burst * phasor_im;
      turned = phasor_re * turn_re - phasor_im * turn_im;
      phasor_im = phasor_im * turn_re + phasor_re * turn_im;
      phasor_re = turned;
      if (position == 0) $fdisplay(out, "%.12e %d %.12e %.12e", n * STEP, osc, vout, vout_q);
      position = position == every - 1 ? 0 : position + 1;
    end
    $fclose(out);
    $finish;
  end

endmodule
