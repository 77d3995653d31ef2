* CMOS switch with its control inverter and an output inverter: three DCCCs
.subckt switch A C Z VGND VPWR
XPC cb C VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNC cb C VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS A cb y VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNS A C y VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO Z y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNO Z y VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
