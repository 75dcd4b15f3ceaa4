`timescale 1ns / 1ps

// AC response of the model by sines, written as frequency, real and imaginary part of
// vout / vin on one line each. With +base=HZ every frequency is driven at once and must be a whole
// multiple of base; without it they are driven one after another.
module genshade_ac;

  `include "sine.svh"

  // The envelope decays with 2Q / w0 per time constant: 0.8 ms at 1 kHz and Q = 2.5, and
  // 2.7 ms at the lowest centre of 300 Hz. The default settle of 25 ms is nine of the latter, so
  // what is left of the start is under 2e-4 of the response.
  localparam real SETTLE = 25e-3;
  localparam real WINDOW = 2e-3;

  initial begin
    string freqs_path, out_path, line;
    int freqs, out, count;
    real frequency, amplitude, settle, base, frequencies [MAX_TONES];

    freqs_path = file_plusarg("freqs");
    out_path = file_plusarg("out");
    #1;
    amplitude = real_plusarg("amplitude", 1e-3);
    settle = real_plusarg("settle", SETTLE);
    base = real_plusarg("base", 0);
    ictl_f = real_plusarg("ictl_f", dut.ta3_ictl);
    ictl_q = real_plusarg("ictl_q", dut.ta4_ictl);
    if (!(amplitude > 0) || settle < 0 || base < 0) $fatal(1, "amplitude, settle and base must not be negative");

    freqs = $fopen(freqs_path, "r");
    if (freqs == 0) $fatal(1, "cannot read frequency list %s", freqs_path);
    count = 0;
    while ($fgets(line, freqs) > 0) begin
      if (count == MAX_TONES) $fatal(1, "%s holds more than %0d frequencies", freqs_path, MAX_TONES);
      if ($sscanf(line, "%f", frequency) != 1 || !(frequency > 0))
        $fatal(1, "%s line %0d: not a frequency: %s", freqs_path, count + 1, line);
      frequencies[count++] = frequency;
    end
    $fclose(freqs);
    if (count == 0) $fatal(1, "no frequencies in %s", freqs_path);

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);
    if (base > 0) begin
      for (int k = 0; k < count; k++) tone[k] = frequencies[k];
      tone_response(count, base, amplitude, settle, WINDOW);
      for (int k = 0; k < count; k++) $fdisplay(out, "%.9e %.12e %.12e", tone[k], gain_re[k], gain_im[k]);
    end else begin
      for (int k = 0; k < count; k++) begin
        tone[0] = frequencies[k];
        tone_response(1, frequencies[k], amplitude, settle, WINDOW);
        $fdisplay(out, "%.9e %.12e %.12e", frequencies[k], gain_re[0], gain_im[0]);
      end
    end
    $fclose(out);
    $finish;
  end

endmodule
