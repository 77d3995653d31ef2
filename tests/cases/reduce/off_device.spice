* ---------------------------------------------------------------------------
* off_device.spice   gate-off devices on switching and on static nets
* ---------------------------------------------------------------------------
* An inverter from A drives Y. XHOLD has its gate on EN, which the stimulus
* holds low, and its drain on Y. XIDLE has the same gate and its drain on S,
* which an inverter from the held input B keeps high.
.subckt off_device A B EN Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP2 S B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 S B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XHOLD Y EN VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XIDLE S EN VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
