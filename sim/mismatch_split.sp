genshade mismatch split: centre, Q, core TA currents and shadow gains of one seed
.include split/genshade.spice
.include ../benches/fixture.spice

vsig src 0 dc {vdd/2} ac 1
rsource src in 10k
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

.control
save v(out) v(xdut.va1) v(xdut.va2) v(xdut.vo)
save @m.xdut.x1.xref.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.x2.xref.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.x1.xtail_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.x2.xtail_p.msky130_fd_pr__pfet_01v8_lvt[id]

* core TA references and one tail each
op
let ib_ta1_na = @m.xdut.x1.xref.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
let ib_ta2_na = @m.xdut.x2.xref.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
let tail1_na = @m.xdut.x1.xtail_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
let tail2_na = @m.xdut.x2.xtail_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
print ib_ta1_na ib_ta2_na tail1_na tail2_na

* shadow gains at 100 Hz
ac lin 1 100 100
let a1 = real(v(xdut.va1)/v(xdut.vo)) - 1
let a2 = real(v(xdut.va2)/v(xdut.vo)) - 1
print a1 a2

ac dec 100 10 100k
write fc.raw v(out)
.endc
.end
