genshade input device: drain current of pfet_01v8 and pfet_01v8_lvt, W/L = 10, gate at vss, source and bulk at 0.3 V
vbulk b 0 0.3
vsource_std s_std 0 0.3
vsource_lvt s_lvt 0 0.3
vdrain d 0 0.05
xstd d 0 s_std b sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlvt d 0 s_lvt b sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
let i_std_na = -i(vsource_std)*1e9
let i_lvt_na = -i(vsource_lvt)*1e9
print i_std_na i_lvt_na
.endc
.end
