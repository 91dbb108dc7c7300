* a made-up model library of two sections, as the kit's combined library is laid out
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
* a comment between includes
.include "corners/tt.spice"
.endl tt

.lib ss
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.endl ss
