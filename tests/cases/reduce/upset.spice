* ---------------------------------------------------------------------------
* upset.spice   latch loop that only an injected pulse moves
* ---------------------------------------------------------------------------
* DN, the inverse of D, is written into S through XW while EN is high. S, T
* and U form the loop, closed through XK while ENB is high, and Q is the
* inverse of S. A stimulus that holds every input keeps the loop static.
.subckt upset D EN ENB Q VGND VNB VPB VPWR
XPD DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XND DN D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XW DN EN S VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPT T S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XNT T S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPU U T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XNU U T VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XK U ENB S VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPQ Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XNQ Q S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
