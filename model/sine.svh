// Sine drive and response shared by the testbenches. They set vin and read vout on the falling
// edge, so the model's rising-edge update never races them, and the sample read on edge n is the
// model's answer to the input set on edge n - 1.

localparam real STEP = 100e-9;
localparam real PI = 3.14159265358979323846;
localparam int MAX_TONES = 64;

// drive and DFT points, every 8th step
localparam int DECIMATION = 8;

logic clk = 0, osc = 0, amp_enable = 1;
real vin = 0, ictl_f = 0, ictl_q = 0, vout, vout_q;

genshade_model #(.STEP(STEP)) dut (.clk, .vin, .ictl_f, .ictl_q, .osc, .amp_enable, .vout, .vout_q);

always #50 clk = ~clk;

real tone [MAX_TONES];
real gain_re [MAX_TONES], gain_im [MAX_TONES];

// Drives the sum of tone[0 .. count - 1], each of the given amplitude, for settle seconds and then
// for whole periods of base covering at least window seconds, and returns vout / vin at each tone
// by a single-bin DFT of both over those periods. Every tone must be a whole multiple of base.
// Several tones start on Schroeder's phases, to keep the peak of their sum low.
//
// A $sin or $cos call costs Icarus about twenty times the model's whole step, so each tone is a
// phasor turned once per DECIMATION steps, vin is interpolated linearly in between (5e-5 of the
// drive at 5 kHz), and the DFT takes those turning points only. The DFT multiplies by the phasor
// one turn ahead, a fixed phase for each tone that cancels in vout / vin.
real turn_re [MAX_TONES], turn_im [MAX_TONES], phasor_re [MAX_TONES], phasor_im [MAX_TONES];
real in_re [MAX_TONES], in_im [MAX_TONES], out_re [MAX_TONES], out_im [MAX_TONES];

task tone_response(input int count, input real base, input real amplitude, input real settle, input real window);
  longint settle_steps, window_steps, n;
  real here, ahead, turned, size;
  int position, k;
  bit turned_last;

  if (count < 1 || count > MAX_TONES) $fatal(1, "%0d tones asked for, 1 to %0d are possible", count, MAX_TONES);
  for (k = 0; k < count; k++) begin
    if (!(base > 0) || (tone[k] / base - $floor(tone[k] / base + 0.5)) ** 2 > (1e-6 * tone[k] / base) ** 2)
      $fatal(1, "tone %g Hz is not a whole multiple of %g Hz", tone[k], base);
    turn_re[k] = $cos(2 * PI * tone[k] * STEP * DECIMATION);
    turn_im[k] = $sin(2 * PI * tone[k] * STEP * DECIMATION);
    phasor_re[k] = $cos(count == 1 ? 0 : -PI * k * k / count);
    phasor_im[k] = $sin(count == 1 ? 0 : -PI * k * k / count);
    in_re[k] = 0;
    in_im[k] = 0;
    out_re[k] = 0;
    out_im[k] = 0;
  end

  settle_steps = DECIMATION * longint'($ceil(settle / (STEP * DECIMATION)));
  window_steps = DECIMATION * longint'($floor($ceil(window * base) / (base * STEP * DECIMATION) + 0.5));
  ahead = 0;
  for (k = 0; k < count; k++) ahead += amplitude * phasor_im[k];
  position = 0;
  turned_last = 0;
  for (n = 0; n <= settle_steps + window_steps; n++) begin
    @(negedge clk);

    // vout answers the turning point set one step ago
    if (turned_last && n > settle_steps)
      for (k = 0; k < count; k++) begin
        in_re[k] += here * phasor_re[k];
        in_im[k] -= here * phasor_im[k];
        out_re[k] += vout * phasor_re[k];
        out_im[k] -= vout * phasor_im[k];
      end

    if (position == 0) begin
      here = ahead;
      ahead = 0;
      for (k = 0; k < count; k++) begin
        turned = phasor_re[k] * turn_re[k] - phasor_im[k] * turn_im[k];
        phasor_im[k] = phasor_im[k] * turn_re[k] + phasor_re[k] * turn_im[k];
        phasor_re[k] = turned;
        ahead += amplitude * phasor_im[k];
      end
    end
    vin = here + (ahead - here) * position / DECIMATION;
    turned_last = position == 0;
    position = position == DECIMATION - 1 ? 0 : position + 1;
  end

  for (k = 0; k < count; k++) begin
    size = in_re[k] ** 2 + in_im[k] ** 2;
    gain_re[k] = (out_re[k] * in_re[k] + out_im[k] * in_im[k]) / size;
    gain_im[k] = (out_im[k] * in_re[k] - out_re[k] * in_im[k]) / size;
  end
endtask

// a real plusarg, or its default; a value that does not read as a number ends the run
function automatic real real_plusarg(input string name, input real default_value);
  string text;
  real value;
  if (!$value$plusargs({name, "=%s"}, text)) return default_value;
  if (!dut.is_number(text) || $sscanf(text, "%f", value) != 1)
    $fatal(1, "+%s=%s is not a number", name, text);
  return value;
endfunction

function automatic string file_plusarg(input string name);
  string text;
  if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "no +%s=FILE given", name);
  return text;
endfunction
