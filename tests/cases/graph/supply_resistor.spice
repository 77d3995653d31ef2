* Resistor between two supply nets: one supply chain, one DCCC
.subckt supply_resistor A Y VGND VPWR
R1 VPWR vpwr_local 10
XP1 Y A vpwr_local VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
