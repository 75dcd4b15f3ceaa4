* ps2nw junction multipliers for the well diodes of genshade_core
* The kit defines these two only in its ngspice corner files, and the combined models that the
* benches use leave them out. They scale the junction capacitance alone, never the current. We
* take the kit's largest pair (its fs corner) at every corner, because more well capacitance on a
* bulk costs divider gain and phase margin, and the spread over the kit's corners (0.79 to 1.18)
* moves a DDA bulk's total capacitance by under 5%.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.1756
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0618
