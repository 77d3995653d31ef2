* Typical corner of the pool test library
.param cload=1p
.include "../parts/rc.spice"
