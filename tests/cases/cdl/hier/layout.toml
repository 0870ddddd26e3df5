# Tests flattening of a two-level hierarchy; only the keys the CDL writer reads.
cell = "hier"
physical_only = false
