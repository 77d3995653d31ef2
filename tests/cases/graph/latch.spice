* Cross-coupled inverters behind a write switch: one loop
.subckt latch D WE Q VGND VPWR
XPD db D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XND db D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNW db WE s VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP1 sb s VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 sb s VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 s sb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 s sb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPQ Q sb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNQ Q sb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
