`timescale 1ns / 1ps

// Start-up of the oscillator mode: the filter at rest, osc raised at +edge with a seed of +seed
// volts put on C2 there, then time, osc, out and out_q every +every steps to +out until +stop
module genshade_osc;

  `include "sine.svh"

  initial begin
    string out_path;
    int out, every, position;
    real edge_time, stop, seed;

    out_path = file_plusarg("out");
    #1;
    ictl_f = real_plusarg("ictl_f", dut.ta3_ictl);
    ictl_q = real_plusarg("ictl_q", dut.ta4_ictl);
    seed = real_plusarg("seed", 0.2e-3);
    edge_time = real_plusarg("edge", 1e-3);
    stop = real_plusarg("stop", 80e-3);
    every = int'(real_plusarg("every", 20));
    amp_enable = real_plusarg("amp_enable", 1) != 0;
    if (!(edge_time >= 0 && stop > edge_time && every >= 1)) $fatal(1, "give 0 <= edge < stop and every of at least 1");

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);
    position = 0;
    for (longint n = 1; n * STEP <= stop; n++) begin
      @(negedge clk);
      if (!osc && n * STEP >= edge_time) begin
        osc = 1;
        dut.vo += seed;
      end
      if (position == 0) $fdisplay(out, "%.12e %d %.12e %.12e", n * STEP, osc, vout, vout_q);
      position = position == every - 1 ? 0 : position + 1;
    end
    $fclose(out);
    $finish;
  end

endmodule
