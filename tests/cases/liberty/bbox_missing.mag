magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2154 582
<< end >>
