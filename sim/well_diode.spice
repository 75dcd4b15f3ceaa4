* ps2nw junction multipliers for the well diodes of genshade_core
* The kit defines these two only in its ngspice corner files, and the combined models that the
* benches use leave them out. They scale the junction capacitance alone, never the current. We set
* them to zero, so the diodes carry the wells' junction current and nothing else: the extraction of
* the drawn ddta already holds each well's capacitance to the substrate, and the schematic copies
* take it from the estimates in cells/ddta_wire_loads.spice.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 0
