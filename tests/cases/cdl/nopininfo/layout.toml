# Tests that a port with no *.PININFO direction fails.
cell = "nopininfo"
physical_only = false
