`timescale 1ns / 1ps

// Real-number model of the genshade biquad: the four DDA followers, the four TA output nodes and
// the two filter capacitors, with every voltage taken from vcm. Each rising edge of clk advances
// every state by one exponential Euler step of STEP, in the order of the signal flow (vo, the
// shadow stages, integrator 1, x2), each state from the newest values of the others. With osc
// high, TA4's inputs are exchanged, x2's in input is parked and the amplitude block (a rectifying
// detector on v1 that takes TA4's current down) closes its loop unless amp_enable is low. The
// parameters come from the file named by +params=FILE, read once at time zero.
module genshade_model #(
  parameter real STEP = 100e-9
) (
  input  logic clk,
  input  real  vin,
  input  real  ictl_f,
  input  real  ictl_q,
  input  logic osc,
  input  logic amp_enable,
  output real  vout,
  output real  vout_q
);

  // the mode cell opens two of C2's fifty units in oscillator mode
  localparam real C2_OPEN_OSC = 2.0 / 50.0;

  localparam real PI = 3.14159265358979323846;

  // parameters, named as in the file
  real c1, c2, c_v1, c_vo, c_va1, c_va2, cc_v1, cc_va2;
  real r_lead, r_s1, r_s2;
  real ta_g [1:4], ta_a [1:4][2:7], ta_umax [1:4], ta_ro [1:4], ta_cx [1:4];
  real ta3_ictl, ta4_ictl;
  real dda_div [1:4], dda_gain [1:4], dda_pole [1:4], dda_balance [1:4], dda_leak [1:4];
  real amp_ref, amp_gain, amp_tau;
  bit has_amplitude;
  string path;

  // states
  real v1, vc1, vo, va1, va2;
  real w1, w2, w3, w4;
  real w_last [1:4];
  real bp1, bm1, bp2, bm2, bp3, bm3, bp4, bm4;
  real detector, ta4_share;
  real bm2_last, in_last;

  // step factors
  real omega [1:4], step_w [1:4];
  real step_vo, step_vo_osc, step_va1, step_va2, step_detector;
  real lead [0:1][0:1], lead_in [0:1];

  // TA curves, held flat beyond their fitted range
  function real curve(input int k, input real u);
    real x;
    x = u > ta_umax[k] ? ta_umax[k] : u < -ta_umax[k] ? -ta_umax[k] : u;
    return ta_g[k] * x * (1 + x * (ta_a[k][2] + x * (ta_a[k][3] + x * (ta_a[k][4] + x * (ta_a[k][5]
                                  + x * (ta_a[k][6] + x * ta_a[k][7]))))));
  endfunction

  // TA output: its curve less c_x du/dt, with du/dt from the follower's change over its own latest
  // step
  function real ta_current(input int k, input real scale, input real u, input real change);
    return scale * curve(k, u) - ta_cx[k] * change / STEP;
  endfunction

  // one step
  always @(posedge clk) begin
    // integrator 2, from x2's output and change in the step before
    vo += (osc ? step_vo_osc : step_vo) * (ta_current(2, 1.0, w2, w2 - w_last[2]) - vo / ta_ro[2]);

    // centre stage, x3 drives out
    w_last[3] = w3;
    bp3 = dda_balance[3] * dda_div[3] * (vo + vo) / 2;
    bm3 = dda_div[3] * (w3 + w3) / 2;
    w3 += step_w[3] * omega[3] * (dda_gain[3] * (bp3 - bm3) - dda_leak[3] * w3);
    va1 += step_va1 * (ta_current(3, ictl_f / ta3_ictl, w3, w3 - w_last[3]) - va1 / ta_ro[3] - (va1 - w3) / r_s1);

    // Q stage
    w_last[4] = w4;
    bp4 = dda_balance[4] * dda_div[4] * (vo + vo) / 2;
    bm4 = dda_div[4] * (w4 + w4) / 2;
    w4 += step_w[4] * omega[4] * (dda_gain[4] * (bp4 - bm4) - dda_leak[4] * w4);
    if (osc)
      va2 += step_va2 * (ta_current(4, ta4_share * ictl_q / ta4_ictl, -w4, w_last[4] - w4) - va2 / ta_ro[4]
                         - (va2 - w4) / r_s2 + coupling_va2());
    else
      va2 += step_va2 * (ta_current(4, ictl_q / ta4_ictl, w4, w4 - w_last[4]) - va2 / ta_ro[4] - (va2 - w4) / r_s2
                         + coupling_va2());

    // integrator 1
    w_last[1] = w1;
    bp1 = dda_balance[1] * dda_div[1] * (0.0 + 0.0) / 2;
    bm1 = dda_div[1] * (va1 + w1) / 2;
    w1 += step_w[1] * omega[1] * (dda_gain[1] * (bp1 - bm1) - dda_leak[1] * w1);
    step_lead(ta_current(1, 1.0, w1, w1 - w_last[1]) + cc_v1 * ((osc ? 0.0 : vin) - in_last) / STEP);
    in_last = osc ? 0.0 : vin;

    // x2 adds the input
    w_last[2] = w2;
    bp2 = dda_balance[2] * dda_div[2] * (v1 + (osc ? 0.0 : vin)) / 2;
    bm2_last = bm2;
    bm2 = dda_div[2] * (va2 + w2) / 2;
    w2 += step_w[2] * omega[2] * (dda_gain[2] * (bp2 - bm2) - dda_leak[2] * w2);

    // amplitude block, acting on the next step
    step_amplitude();

    vout = w3;
    vout_q = w2;
  end

  // x2's ym1 capacitor ties va2 to x2's minus bulk, which moves with v1 and in, because bm2 is the
  // mean of va2 and w2. c_va2 holds the capacitor as if the bulk stood still, so the current from
  // the bulk's own motion over the latest step is added here. The same holds for v1 and in on the
  // plus bulk, where cc_v1 is the share of x2's yp1 capacitor that in drives.
  function real coupling_va2();
    return cc_va2 * (bm2 - bm2_last) / STEP;
  endfunction

  // The detector averages |v1| over amp_tau. Above amp_ref the block takes amp_gain of TA4's
  // current off per volt of detector level, and below it takes nothing, so A2 starts at its set
  // value and settles where the loop's damping is zero.
  task step_amplitude();
    if (!(osc && amp_enable)) begin
      detector = 0;
      ta4_share = 1;
      return;
    end
    if (!has_amplitude) $fatal(1, "genshade_model: %s holds no amplitude block parameters (amp_ref, amp_gain, amp_tau)", path);
    detector += step_detector * ((v1 < 0 ? -v1 : v1) - detector);
    ta4_share = detector > amp_ref ? 1 - amp_gain * (detector - amp_ref) : 1;
    if (ta4_share < 0) ta4_share = 0;
  endtask

  // The C1 series resistor ties v1 to C1 with a time constant that can be far below one step (the
  // check sets it to nearly zero), where two separate steps would leave C1 charging at the
  // resistor's rate instead of TA1's. v1 and vc1 are therefore stepped together, exactly, for
  // TA1's current held over the step.
  task step_lead(input real i1);
    real v1_next;
    v1_next = lead[0][0] * v1 + lead[0][1] * vc1 + lead_in[0] * i1;
    vc1     = lead[1][0] * v1 + lead[1][1] * vc1 + lead_in[1] * i1;
    v1      = v1_next;
  endtask

  // Exponential Euler: a state with its own decay rate a moves by its right-hand side times
  // (1 - exp(-a STEP)) / a, which is exact for that decay and gives the algebraic solution at
  // a node without capacitance.
  function automatic real one_minus_exp(input real x);
    return x < 1e-4 ? x * (1 - x / 2 * (1 - x / 3)) : 1 - $exp(-x);
  endfunction

  // (exp(z) - 1) / z, for the input of the v1 and C1 pair
  function automatic real exp_ratio(input real z);
    return z > -1e-4 ? 1 + z / 2 * (1 + z / 3) : -one_minus_exp(-z) / z;
  endfunction

  function automatic real node_step(input real c, input real g);
    return c == 0 ? 1 / g : one_minus_exp(g * STEP / c) / g;
  endfunction

  function automatic real follower_step(input real rate);
    return one_minus_exp(rate * STEP) / rate;
  endfunction

  task automatic set_steps();
    real loop_gain, ga, gl, share, m [0:1][0:1], half, root, fast, slow, e_fast, e_slow;
    real i_fast, i_slow;

    // followers: x1 and x2 feed back through one of two minus inputs, x3 and x4 through both, and
    // the loop sees the minus side's gain alone
    for (int k = 1; k <= 4; k++) begin
      loop_gain = dda_gain[k] * dda_div[k] * (k <= 2 ? 0.5 : 1.0);
      omega[k] = 2 * PI * dda_pole[k];
      step_w[k] = follower_step(omega[k] * (dda_leak[k] + loop_gain));
    end

    step_vo = node_step(c2 + c_vo, 1 / ta_ro[2]);
    step_vo_osc = node_step(c2 * (1 - C2_OPEN_OSC) + c_vo, 1 / ta_ro[2]);
    step_va1 = node_step(c_va1, 1 / ta_ro[3] + 1 / r_s1);
    step_va2 = node_step(c_va2, 1 / ta_ro[4] + 1 / r_s2);
    step_detector = has_amplitude ? one_minus_exp(STEP / amp_tau) : 0;

    // lead pair, {v1, vc1} = lead {v1, vc1} + lead_in i1
    ga = 1 / ta_ro[1];
    gl = 1 / r_lead;
    if (c_v1 == 0) begin
      // v1 follows vc1 at once, so C1 sees TA1 as a current source of ro1 behind the resistor
      share = ta_ro[1] / (ta_ro[1] + r_lead);
      lead[1][0] = 0;
      lead[1][1] = $exp(-STEP / (c1 * (ta_ro[1] + r_lead)));
      lead_in[1] = ta_ro[1] * one_minus_exp(STEP / (c1 * (ta_ro[1] + r_lead)));
      lead[0][0] = 0;
      lead[0][1] = share * lead[1][1];
      lead_in[0] = share * (lead_in[1] + r_lead);
    end else begin
      // Sylvester's formula on the two real eigenvalues of the pair, written so that a
      // stiff pair loses no digits
      m[0][0] = -(ga + gl) / c_v1;
      m[0][1] = gl / c_v1;
      m[1][0] = gl / c1;
      m[1][1] = -gl / c1;
      half = (m[0][0] - m[1][1]) / 2;
      root = $sqrt(half * half + m[0][1] * m[1][0]);
      fast = (m[0][0] + m[1][1]) / 2 - root;
      slow = ga * gl / (c_v1 * c1) / fast;
      e_fast = $exp(fast * STEP);
      e_slow = $exp(slow * STEP);
      i_fast = STEP * exp_ratio(fast * STEP);
      i_slow = STEP * exp_ratio(slow * STEP);
      lead[0][0] = (e_slow * m[0][1] * m[1][0] / (root - half) - e_fast * (m[0][0] - slow)) / (slow - fast);
      lead[0][1] = m[0][1] * (e_slow - e_fast) / (slow - fast);
      lead[1][0] = m[1][0] * (e_slow - e_fast) / (slow - fast);
      lead[1][1] = (e_slow * (root - half) - e_fast * (m[1][1] - slow)) / (slow - fast);
      lead_in[0] = (i_slow * m[0][1] * m[1][0] / (root - half) - i_fast * (m[0][0] - slow)) / (slow - fast) / c_v1;
      lead_in[1] = m[1][0] * (i_slow - i_fast) / (slow - fast) / c_v1;
    end
  endtask

  // parameter file
  // the last three belong to the amplitude block, and a file holds all of them or none
  localparam int COUNT = 76;
  localparam int OPTIONAL = 3;
  string names [COUNT];
  real values [COUNT];
  int lines [COUNT];

  task automatic list_names();
    string fixed [13];
    int n;
    fixed = '{"c1", "c2", "c_v1", "c_vo", "c_va1", "c_va2", "cc_v1", "cc_va2", "r_lead", "r_s1", "r_s2", "ta3_ictl",
              "ta4_ictl"};
    n = 0;
    foreach (fixed[i]) names[n++] = fixed[i];
    for (int k = 1; k <= 4; k++) begin
      names[n++] = $sformatf("ta%0d_g", k);
      for (int p = 2; p <= 7; p++) names[n++] = $sformatf("ta%0d_a%0d", k, p);
      names[n++] = $sformatf("ta%0d_umax", k);
      names[n++] = $sformatf("ta%0d_ro", k);
      names[n++] = $sformatf("ta%0d_cx", k);
      names[n++] = $sformatf("dda%0d_div", k);
      names[n++] = $sformatf("dda%0d_gain", k);
      names[n++] = $sformatf("dda%0d_pole", k);
      names[n++] = $sformatf("dda%0d_balance", k);
      names[n++] = $sformatf("dda%0d_leak", k);
    end
    names[n++] = "amp_ref";
    names[n++] = "amp_gain";
    names[n++] = "amp_tau";
    if (n != COUNT) $fatal(1, "genshade_model: %0d parameter names listed, %0d expected", n, COUNT);
  endtask

  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // a plain decimal number with an optional exponent, and nothing after it
  function automatic bit is_number(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;  // space, tab, line feed, carriage return
  endfunction

  // Splits a line into at most three words, ignoring a comment; the count says how many it had.
  task automatic split(input string line, output int count, output string first, output string second);
    int i, start;
    count = 0;
    first = "";
    second = "";
    i = 0;
    while (i < line.len() && line[i] != "#") begin
      if (is_space(line[i])) begin
        i++;
      end else begin
        start = i;
        while (i < line.len() && !is_space(line[i]) && line[i] != "#") i++;
        count++;
        if (count == 1) first = line.substr(start, i - 1);
        if (count == 2) second = line.substr(start, i - 1);
      end
    end
  endtask

  task automatic read_parameters();
    int file, number, count, index;
    string line, name, text;
    real value;

    list_names();
    foreach (lines[i]) lines[i] = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "genshade_model: no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "genshade_model: cannot read parameter file %s", path);

    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      split(line, count, name, text);
      if (count == 0) continue;
      if (count != 2)
        $fatal(1, "genshade_model: %s line %0d: %s should be followed by one value, found %0d", path, number, name, count - 1);
      index = index_of(name);
      if (index < 0) $fatal(1, "genshade_model: %s line %0d: unknown parameter %s", path, number, name);
      if (lines[index] != 0)
        $fatal(1, "genshade_model: %s line %0d: %s given again (first on line %0d)", path, number, name, lines[index]);
      if (!is_number(text) || $sscanf(text, "%f", value) != 1 || value - value != 0)
        $fatal(1, "genshade_model: %s line %0d: value of %s is not a number: %s", path, number, name, text);
      values[index] = value;
      lines[index] = number;
    end
    $fclose(file);

    for (int i = 0; i < COUNT - OPTIONAL; i++)
      if (lines[i] == 0) $fatal(1, "genshade_model: %s: parameter %s is missing", path, names[i]);
    has_amplitude = lines[COUNT - OPTIONAL] != 0;
    for (int i = COUNT - OPTIONAL; i < COUNT; i++)
      if ((lines[i] != 0) != has_amplitude)
        $fatal(1, "genshade_model: %s: give amp_ref, amp_gain and amp_tau together, %s is %s", path, names[i],
               lines[i] != 0 ? "given" : "missing");

    c1 = positive("c1");
    c2 = positive("c2");
    c_v1 = not_negative("c_v1");
    c_vo = not_negative("c_vo");
    c_va1 = not_negative("c_va1");
    c_va2 = not_negative("c_va2");
    cc_v1 = not_negative("cc_v1");
    cc_va2 = not_negative("cc_va2");
    r_lead = positive("r_lead");
    r_s1 = positive("r_s1");
    r_s2 = positive("r_s2");
    ta3_ictl = positive("ta3_ictl");
    ta4_ictl = positive("ta4_ictl");
    for (int k = 1; k <= 4; k++) begin
      ta_g[k] = positive($sformatf("ta%0d_g", k));
      for (int p = 2; p <= 7; p++) ta_a[k][p] = values[index_of($sformatf("ta%0d_a%0d", k, p))];
      ta_umax[k] = positive($sformatf("ta%0d_umax", k));
      ta_ro[k] = positive($sformatf("ta%0d_ro", k));
      ta_cx[k] = values[index_of($sformatf("ta%0d_cx", k))];
      dda_div[k] = positive($sformatf("dda%0d_div", k));
      dda_gain[k] = positive($sformatf("dda%0d_gain", k));
      dda_pole[k] = positive($sformatf("dda%0d_pole", k));
      dda_balance[k] = positive($sformatf("dda%0d_balance", k));
      dda_leak[k] = values[index_of($sformatf("dda%0d_leak", k))];
      if (!(dda_leak[k] + dda_gain[k] * dda_div[k] * (k <= 2 ? 0.5 : 1.0) > 0))
        $fatal(1, "genshade_model: %s: dda%0d_leak of %g leaves follower x%0d unstable", path, k, dda_leak[k], k);
    end
    if (has_amplitude) begin
      amp_ref = not_negative("amp_ref");
      amp_gain = positive("amp_gain");
      amp_tau = positive("amp_tau");
    end
  endtask

  function automatic real positive(input string name);
    real value;
    value = values[index_of(name)];
    if (!(value > 0)) $fatal(1, "genshade_model: %s: %s must be above zero, not %g", path, name, value);
    return value;
  endfunction

  function automatic real not_negative(input string name);
    real value;
    value = values[index_of(name)];
    if (value < 0) $fatal(1, "genshade_model: %s: %s must not be negative, not %g", path, name, value);
    return value;
  endfunction

  // set-up at time zero
  initial begin
    read_parameters();
    set_steps();
    v1 = 0;
    vc1 = 0;
    vo = 0;
    va1 = 0;
    va2 = 0;
    w1 = 0;
    w2 = 0;
    w3 = 0;
    w4 = 0;
    w_last = '{0, 0, 0, 0};
    detector = 0;
    ta4_share = 1;
    bp2 = 0;
    bm2 = 0;
    bm2_last = 0;
    in_last = 0;
    vout = 0;
    vout_q = 0;
  end

endmodule
