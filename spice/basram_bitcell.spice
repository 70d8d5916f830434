* basram 6T cell, two half cells cross-coupled
.include basram_half.spice
.subckt basram_bitcell bl blb wl vdda vss
xa qb q bl wl vdda vss basram_half
xb q qb blb wl vdda vss basram_half
.ends basram_bitcell
