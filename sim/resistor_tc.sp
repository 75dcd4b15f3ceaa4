genshade resistor temperature coefficient: the filter's poly resistors at the run's temperature
.include ../cells/genshade.spice
.include ../benches/resistor_tc.spice

* Each resistor from 0.1 V to ground, its current read by a zero source. R_S1, R_S2 and the C1 series
* resistor are the filter's; the nulling resistor (as xnull in cells/ddta.spice) and one vcm divider
* unit (as in cells/vcm.spice) keep their 25 C value in every bench, and are scaled here only to show
* what silicon would do to them.
vdrive top 0 dc 0.1
xr_s1 top s1 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rs1*rtc}
vs1 s1 0 dc 0
xr_s2 top s2 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rs2*rtc}
vs2 s2 0 dc 0
xr_lead top lead 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_lead*rtc}
vlead lead 0 dc 0
xr_null top null 0 sky130_fd_pr__res_xhigh_po_0p35 l={220*rtc}
vnull null 0 dc 0
xr_vcm top vcm_unit 0 sky130_fd_pr__res_xhigh_po_0p35 l={136*rtc}
vvcm vcm_unit 0 dc 0

.control
op
let r_s1_mohm = 0.1/i(vs1)*1e-6
let r_s2_mohm = 0.1/i(vs2)*1e-6
let r_lead_mohm = 0.1/i(vlead)*1e-6
let r_null_mohm = 0.1/i(vnull)*1e-6
let r_vcm_unit_mohm = 0.1/i(vvcm)*1e-6
print r_s1_mohm r_s2_mohm r_lead_mohm r_null_mohm r_vcm_unit_mohm
.endc
.end
