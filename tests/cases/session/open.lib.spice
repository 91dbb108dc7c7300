* a section with no .endl
.lib tt
.include continuous/parameters_fet_tt.spice
