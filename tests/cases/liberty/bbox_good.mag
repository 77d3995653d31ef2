magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string FIXED_BBOX -20 10 180 410
<< end >>
