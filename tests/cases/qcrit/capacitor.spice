* Plain capacitor cells for the pulse and search tests. OUT is the storage
* net and the output; CLK reaches only a resistor.

* 10 fF held at 0 by a leak of 1 Tohm: flips at 9 fC at 1.8 V
.subckt qcrit_low CLK VGND VPWR OUT
C1 OUT VGND 10f
R1 OUT VGND 1e12
R2 CLK VGND 1e6
.ends

* 10 fF held at 1 by a leak of 1 Tohm: flips at 9 fC at 1.8 V
.subckt qcrit_high CLK VGND VPWR OUT
C1 OUT VGND 10f
R1 OUT VPWR 1e12
R2 CLK VGND 1e6
.ends

* 10 fF pulled back to 0 through 10 kohm: crosses the midpoint and recovers
.subckt qcrit_driven CLK VGND VPWR OUT
C1 OUT VGND 10f
R1 OUT VGND 10k
R2 CLK VGND 1e6
.ends

* 0.05 fF held at 0: flips below q_min
.subckt qcrit_tiny CLK VGND VPWR OUT
C1 OUT VGND 0.05f
R1 OUT VGND 1e12
R2 CLK VGND 1e6
.ends
