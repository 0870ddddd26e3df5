cell = "entrysync_dffr_x1"
physical_only = false

[place]
max_conflicts = 20000
# the flop's column order with an empty gate slot between its stages
order = ["N0", "N1", "N2", "|", "N3", "N4", "|", "N9", "N7", "N8", "N6", "|", "N15", "N14", "N16", "|", "N5", "|", "N10", "N11", "|", "N12", "N13", "|", "N17"]

[route]
max_conflicts = 200000
spare_sites = 1
margin = 4
rounds = 30
# CLK and RESET_B edge to edge, as the stage would hold them
reserve = { CLK = 2.10, RESET_B = 2.52 }

[pins]
D = "left"
Q = "right"
