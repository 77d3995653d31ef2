* RC stage of the pool test library
.subckt rc in out
r1 in out {1k*rscale}
c1 out 0 {cload}
.ends rc
