* ---------------------------------------------------------------------------
* coupling.spice   wiring capacitors to kept and cut nets
* ---------------------------------------------------------------------------
* A drives Y through an inverter, Y drives Z and Z drives W. At depth 1 the
* inverter to W is cut away, so CYW must reach ground from Y; CYZ stays.
.subckt coupling A Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP2 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN2 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP3 W Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN3 W Z VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
CYZ Y Z 0.2f
CYW Y W 0.3f
CZW Z W 0.1f
.ends
