* Pin capacitance test cell: 3 fF from A to ground and 2 fF from A to B
.subckt captest A B VGND VPWR Y
C1 A VGND 3f
C2 A B 2f
R1 Y VGND 1k
.ends
