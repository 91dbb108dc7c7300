* a section that calls another library, which the reader does not follow
.lib tt
.include continuous/parameters_fet_tt.spice
.lib other.spice tt
.endl tt
