magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 261 314 582
<< poly >>
rect 79 21 109 200
<< end >>
