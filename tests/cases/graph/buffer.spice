* Two-inverter buffer: two DCCCs
.subckt buffer A Y VGND VPWR
XP1 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 Y n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN2 Y n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
