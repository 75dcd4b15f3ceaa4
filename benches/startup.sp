genshade startup: out and the DDA bulks against their DC operating point after a 10 us supply ramp
.include ../cells/genshade.spice
.include fixture.spice

vsig src 0 dc {vdd/2}
rsource src in 10k
* the core with each follower closed on its own net, so that the bulks are one level down
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

.control
save v(out) v(vdd) v(xdut.bp1) v(xdut.bm1) v(xdut.bp2) v(xdut.bm2) v(xdut.bp3) v(xdut.bm3) v(xdut.bp4) v(xdut.bm4)
op
let out_dc = v(out)
let vdd_dc = v(vdd)
let bulk_dc = vector(8)
let bulk_dc[0] = v(xdut.bp1)
let bulk_dc[1] = v(xdut.bm1)
let bulk_dc[2] = v(xdut.bp2)
let bulk_dc[3] = v(xdut.bm2)
let bulk_dc[4] = v(xdut.bp3)
let bulk_dc[5] = v(xdut.bm3)
let bulk_dc[6] = v(xdut.bp4)
let bulk_dc[7] = v(xdut.bm4)

alter @vsupply[pwl] = [ 0 0 10u $&vdd_dc ]
tran 10u 600m 0 200u uic

* operating points as vectors on the transient's scale; ngspice pads the rest with zeros
let out_op = 0*time
let out_op[0] = op1.out_dc
let vdd_op = 0*time
let vdd_op[0] = op1.vdd_dc
let bp1 = v(xdut.bp1)
let bm1 = v(xdut.bm1)
let bp2 = v(xdut.bp2)
let bm2 = v(xdut.bm2)
let bp3 = v(xdut.bp3)
let bm3 = v(xdut.bm3)
let bp4 = v(xdut.bp4)
let bm4 = v(xdut.bm4)
let bp1_op = 0*time
let bp1_op[0] = op1.bulk_dc[0]
let bm1_op = 0*time
let bm1_op[0] = op1.bulk_dc[1]
let bp2_op = 0*time
let bp2_op[0] = op1.bulk_dc[2]
let bm2_op = 0*time
let bm2_op[0] = op1.bulk_dc[3]
let bp3_op = 0*time
let bp3_op[0] = op1.bulk_dc[4]
let bm3_op = 0*time
let bm3_op[0] = op1.bulk_dc[5]
let bp4_op = 0*time
let bp4_op[0] = op1.bulk_dc[6]
let bm4_op = 0*time
let bm4_op[0] = op1.bulk_dc[7]
write startup.raw v(out) out_op vdd_op bp1 bp1_op bm1 bm1_op bp2 bp2_op bm2 bm2_op bp3 bp3_op bm3 bm3_op bp4 bp4_op bm4 bm4_op
.endc
.end
