genshade bulk: DC error of each DDA bulk against the mean of its inputs, and the follower gains
.include ../cells/genshade.spice
.include fixture.spice

* in_shift moves the input's DC level away from mid-rail
.param in_shift=0
vsig src 0 dc {vdd/2 + in_shift} ac 1
rsource src in 10k
* the core with each follower closed on its own net, so the bulks are one level down
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

.control
op

* bulk against the mean of its inputs
let error_plus_1_mv = (v(xdut.bp1) - v(vcm))*1e3
let error_minus_1_mv = (v(xdut.bm1) - (v(xdut.va1) + v(w1))/2)*1e3
let error_plus_2_mv = (v(xdut.bp2) - (v(xdut.v1) + v(xdut.in2))/2)*1e3
let error_minus_2_mv = (v(xdut.bm2) - (v(xdut.va2) + v(w2))/2)*1e3
let error_plus_3_mv = (v(xdut.bp3) - v(xdut.vo))*1e3
let error_minus_3_mv = (v(xdut.bm3) - v(out))*1e3
let error_plus_4_mv = (v(xdut.bp4) - v(xdut.vo))*1e3
let error_minus_4_mv = (v(xdut.bm4) - v(w4))*1e3
print error_plus_1_mv error_minus_1_mv error_plus_2_mv error_minus_2_mv
print error_plus_3_mv error_minus_3_mv error_plus_4_mv error_minus_4_mv

* worst of the eight, as max(a, b) = (a + b + |a - b|)/2
let e1 = (abs(error_plus_1_mv) + abs(error_minus_1_mv) + abs(abs(error_plus_1_mv) - abs(error_minus_1_mv)))/2
let e2 = (abs(error_plus_2_mv) + abs(error_minus_2_mv) + abs(abs(error_plus_2_mv) - abs(error_minus_2_mv)))/2
let e3 = (abs(error_plus_3_mv) + abs(error_minus_3_mv) + abs(abs(error_plus_3_mv) - abs(error_minus_3_mv)))/2
let e4 = (abs(error_plus_4_mv) + abs(error_minus_4_mv) + abs(abs(error_plus_4_mv) - abs(error_minus_4_mv)))/2
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let error_mv = (e12 + e34 + abs(e12 - e34))/2
print error_mv

* Follower gains at 100 Hz and 1 kHz, taken as 1 minus the output's error against what the inputs
* ask for, as a share of the largest input signal. x2's in input is read behind the mode switch
* (in2). Its three inputs nearly cancel at 100 Hz (v1 + in - va2 is about 1% of v1 and in there),
* so its plain ratio w2 / (v1 + in - va2) turns a 0.1% weighting error between two inputs into
* 10%; the ratios are printed beside for reading.
ac dec 1 100 1k
let scale_1 = (mag(v(xdut.va1)) + mag(v(w1)) + abs(mag(v(xdut.va1)) - mag(v(w1))))/2
let scale_2a = (mag(v(xdut.v1)) + mag(v(xdut.in2)) + abs(mag(v(xdut.v1)) - mag(v(xdut.in2))))/2
let scale_2b = (mag(v(xdut.va2)) + mag(v(w2)) + abs(mag(v(xdut.va2)) - mag(v(w2))))/2
let scale_2 = (scale_2a + scale_2b + abs(scale_2a - scale_2b))/2
let scale_3 = (mag(v(xdut.vo)) + mag(v(out)) + abs(mag(v(xdut.vo)) - mag(v(out))))/2
let scale_4 = (mag(v(xdut.vo)) + mag(v(w4)) + abs(mag(v(xdut.vo)) - mag(v(w4))))/2
let gain_1 = 1 - mag(v(w1) - (2*v(vcm) - v(xdut.va1)))/scale_1
let gain_2 = 1 - mag(v(w2) - (v(xdut.v1) + v(xdut.in2) - v(xdut.va2)))/scale_2
let gain_3 = 1 - mag(v(out) - v(xdut.vo))/scale_3
let gain_4 = 1 - mag(v(w4) - v(xdut.vo))/scale_4
let ratio_2 = mag(v(w2)/(v(xdut.v1) + v(xdut.in2) - v(xdut.va2)))
let gain_1_100 = gain_1[0]
let gain_1_1k = gain_1[1]
let gain_2_100 = gain_2[0]
let gain_2_1k = gain_2[1]
let gain_3_100 = gain_3[0]
let gain_3_1k = gain_3[1]
let gain_4_100 = gain_4[0]
let gain_4_1k = gain_4[1]
let ratio_2_100 = ratio_2[0]
let ratio_2_1k = ratio_2[1]
print gain_1_100 gain_1_1k gain_2_100 gain_2_1k gain_3_100 gain_3_1k gain_4_100 gain_4_1k ratio_2_100 ratio_2_1k

let g12 = (vecmin(gain_1) + vecmin(gain_2) - abs(vecmin(gain_1) - vecmin(gain_2)))/2
let g34 = (vecmin(gain_3) + vecmin(gain_4) - abs(vecmin(gain_3) - vecmin(gain_4)))/2
let gain_min = (g12 + g34 - abs(g12 - g34))/2
print gain_min
.endc
.end
