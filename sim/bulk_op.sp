genshade bulk operating point: source-to-bulk voltage of every input device, and each DDA bulk against the mean of its inputs
.include ../cells/genshade.spice
.include ../benches/fixture.spice

vsig src 0 dc {vdd/2}
rsource src in 10k
xdut in out vcm ibias ictl_f ictl_q vdd 0 0 out_q genshade
cload out 0 2p

.control
op
* x1
let vsb_dda_plus_1_mv = (v(xdut.xcore.x1.src) - v(xdut.xcore.bp1))*1e3
let vsb_dda_minus_1_mv = (v(xdut.xcore.x1.src) - v(xdut.xcore.bm1))*1e3
let bulk_error_plus_1_mv = (v(xdut.xcore.bp1) - v(vcm))*1e3
let bulk_error_minus_1_mv = (v(xdut.xcore.bm1) - (v(xdut.xcore.va1) + v(xdut.w1))/2)*1e3
let vsb_ta_in_1_mv = (v(xdut.xcore.ta_src_p1) - v(xdut.w1))*1e3
let vsb_ta_vcm_1_mv = (v(xdut.xcore.ta_src_n1) - v(vcm))*1e3
print vsb_dda_plus_1_mv vsb_dda_minus_1_mv bulk_error_plus_1_mv bulk_error_minus_1_mv vsb_ta_in_1_mv vsb_ta_vcm_1_mv

* x2
let vsb_dda_plus_2_mv = (v(xdut.xcore.x2.src) - v(xdut.xcore.bp2))*1e3
let vsb_dda_minus_2_mv = (v(xdut.xcore.x2.src) - v(xdut.xcore.bm2))*1e3
let bulk_error_plus_2_mv = (v(xdut.xcore.bp2) - (v(xdut.xcore.v1) + v(in))/2)*1e3
let bulk_error_minus_2_mv = (v(xdut.xcore.bm2) - (v(xdut.xcore.va2) + v(xdut.w2))/2)*1e3
let vsb_ta_in_2_mv = (v(xdut.xcore.ta_src_p2) - v(xdut.w2))*1e3
let vsb_ta_vcm_2_mv = (v(xdut.xcore.ta_src_n2) - v(vcm))*1e3
print vsb_dda_plus_2_mv vsb_dda_minus_2_mv bulk_error_plus_2_mv bulk_error_minus_2_mv vsb_ta_in_2_mv vsb_ta_vcm_2_mv

* x3
let vsb_dda_plus_3_mv = (v(xdut.xcore.x3.src) - v(xdut.xcore.bp3))*1e3
let vsb_dda_minus_3_mv = (v(xdut.xcore.x3.src) - v(xdut.xcore.bm3))*1e3
let bulk_error_plus_3_mv = (v(xdut.xcore.bp3) - v(xdut.xcore.vo))*1e3
let bulk_error_minus_3_mv = (v(xdut.xcore.bm3) - v(out))*1e3
let vsb_ta_in_3_mv = (v(xdut.xcore.ta_src_p3) - v(out))*1e3
let vsb_ta_vcm_3_mv = (v(xdut.xcore.ta_src_n3) - v(vcm))*1e3
print vsb_dda_plus_3_mv vsb_dda_minus_3_mv bulk_error_plus_3_mv bulk_error_minus_3_mv vsb_ta_in_3_mv vsb_ta_vcm_3_mv

* x4
let vsb_dda_plus_4_mv = (v(xdut.xcore.x4.src) - v(xdut.xcore.bp4))*1e3
let vsb_dda_minus_4_mv = (v(xdut.xcore.x4.src) - v(xdut.xcore.bm4))*1e3
let bulk_error_plus_4_mv = (v(xdut.xcore.bp4) - v(xdut.xcore.vo))*1e3
let bulk_error_minus_4_mv = (v(xdut.xcore.bm4) - v(xdut.w4))*1e3
let vsb_ta_in_4_mv = (v(xdut.xcore.ta_src_p4) - v(xdut.w4))*1e3
let vsb_ta_vcm_4_mv = (v(xdut.xcore.ta_src_n4) - v(vcm))*1e3
print vsb_dda_plus_4_mv vsb_dda_minus_4_mv bulk_error_plus_4_mv bulk_error_minus_4_mv vsb_ta_in_4_mv vsb_ta_vcm_4_mv

.endc
.end
