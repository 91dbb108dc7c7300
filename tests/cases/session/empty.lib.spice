* a section with parameters and no model file
.lib tt
.param corner_factor=1
.endl tt
