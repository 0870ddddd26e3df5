# leave a site each side of an inverter for a fill cell, because at an open edge the inverter's
# pSD encloses its PMOS by less than pSD.c
set_placement_padding -masters entrysync_inv_x1 -left 1 -right 1
