genshade pm_schematic: loop gain of each follower, opened between w_k and fb_k by a double injection, on the ddta schematic
.include ../build/schematic/genshade_schematic.spice
.include fixture.spice

vsig src 0 dc {vdd/2}
rsource src in 10k
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 fb1 w2 fb2 w3 fb3 w4 fb4 0 out_q genshade_core_schematic
cload fb3 0 2p

.include pm_loops.spice
.end
