* Slow corner of the pool test library
.param cload=1.2p
.include "../parts/rc.spice"
