// Closed form of the model's linear equations, for the self-checks. Needs sine.svh's dut,
// ictl_f and ictl_q.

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
  divide(loop_gain, 0, dut.dda_leak[k] + loop_gain, w / (2 * PI * dut.dda_pole[k]), re, im);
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
