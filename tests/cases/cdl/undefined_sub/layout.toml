# Tests that a call of an undefined subcircuit fails the CDL guard.
cell = "undefined_sub"
physical_only = false
