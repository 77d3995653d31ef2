* Model library whose typical corner names a missing file
.lib tt
.param rscale=1
.include corners/absent.spice
.endl tt
