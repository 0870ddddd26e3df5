# Tests a schematic that reads its subcircuits by .include; only the keys the CDL writer reads.
cell = "include"
physical_only = false
