* Small model library for the simulation pool tests
*
* tt  --- typical corner, reaches parts/ through corners/tt.spice
* ss  --- slow corner, reaches corners/ss.spice only

.lib tt
.param rscale=1
.include corners/tt.spice
.endl tt

.lib ss
.param rscale=1.2
.include corners/ss.spice
.endl ss
