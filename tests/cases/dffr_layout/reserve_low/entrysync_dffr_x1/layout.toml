cell = "entrysync_dffr_x1"
physical_only = false

[place]
max_conflicts = 20000
# the column order of the flop's own layout input
order = ["N2", "N1", "N0", "|", "N3", "N4", "|", "N5", "|", "N8", "N6", "N7", "N9", "|", "N13", "N12", "|", "N11", "N10", "|", "N14", "N15", "N16", "|", "N17"]

[route]
max_conflicts = 20000
spare_sites = 1
offset = 2
margin = 4
rounds = 30
# CLK and RESET_B edge to edge, as the stage would hold them
reserve = { CLK = 2.10, RESET_B = 1.26 }

[pins]
D = "left"
Q = "right"
