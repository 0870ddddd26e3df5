# The entrysync slice template

Every entrysync cell is a slice of one height, laid out on one grid. The numbers are kept in
template/slice.toml and the rule values in rules/sg13g2.toml, and the placer, the router and
the writers read those two files and nothing else. This page draws the template and says where
each number comes from. Rule names are those of "SG13G2 Layout Rules". All lengths are in um,
and the origin of a cell is the lower-left corner of its prBoundary.

## The slice in y

```
 y (um)
 4.17 ─────────────────────────────────────────── NWell top (NW.e, 0.24 past the n+ tie)
 3.93 ┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄ n+ tie Activ 3.63 … 3.93, one Cont a site
 4.00 ███████████████████████████████████████████ VDD rail, Metal1 3.56 … 4.00
 3.78 ═══════════════════════════════════════════ cell top (prBoundary)
 3.60 ─────────────────────────────────────────── pSD band top (pSD.d1, 0.03 below the n+ tie)
 3.30 ┌─────────────────────────────────────────┐ PMOS band top (pSD.i, 0.30 inside pSD)
 2.94 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 6   PMOS contacts
 2.52 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 5   PMOS contacts
 2.10 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 4   (no source or drain contact window)
 2.06 └─────────────────────────────────────────┘ PMOS band bottom (NW.c, 0.31 inside NWell)
 1.76 ─────────────────────────────────────────── pSD band bottom
 1.75 ─────────────────────────────────────────── NWell bottom
 1.68   · · · · · · · · · · · · · · · · · · · ·   Metal1 track 3   gate contacts between the bands
 1.44 ┌─────────────────────────────────────────┐ NMOS band top (NW.d, 0.31 below NWell)
 1.26 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 2   NMOS contacts
 0.84 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 1   NMOS contacts
 0.48 └─────────────────────────────────────────┘ NMOS band bottom (pSD.j, 0.30 from the tie's pSD)
 0.18 ─────────────────────────────────────────── pSD tie strip -0.18 … 0.18
 0.00 ═══════════════════════════════════════════ cell bottom and VSS rail, Metal1 -0.22 … 0.22
      ┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄ p+ tie Activ -0.15 … 0.15, one Cont a site
```

| item | value | reason |
|---|---|---|
| site | CoreSite, 0.48 um × 3.78 um | the PDK's site, so slices share rows with sg13g2_stdcell |
| height | 3.78 um, 9 Metal1 pitches of 0.42 um | one row |
| rails | Metal1 0.44 um wide on y = 0 (VSS) and y = 3.78 um (VDD), full width | abutment with the PDK's rails |
| NWell | y = 1.75 … 4.17 um, x = −0.24 … w + 0.24 um | merges with a neighbour's and with the bit above in a bank |
| pSD | tie strip y = −0.18 … 0.18 um, PMOS band 1.76 … 3.60 um, x = −0.07 … w + 0.07 um | the same edges as the PDK's cells, so no implant notch at a junction |
| ties | p+ Activ −0.15 … 0.15 um and n+ Activ 3.63 … 3.93 um, one Cont each at the site's centre (x = 0.24 um) | drawn by entrysync_tap, one instance a site |
| NMOS band | 0.48 … 1.44 um | pSD.j (0.30 um) above the pSD tie strip, NW.d (0.31 um) below NWell |
| PMOS band | 2.06 … 3.30 um | NW.c (0.31 um) inside NWell, pSD.i (0.30 um) inside the pSD band |
| Metal1 tracks | 0.84, 1.26, 1.68, 2.10, 2.52, 2.94 um, horizontal on the tracks and vertical on the slots | 0.42 um pitch, because tracks at 0.42 and 3.36 um would come within M1.b of the rails |
| gate contacts | wherever the rules allow, on a track of the gate's own slot or of a slot its GatPoly reaches | see "Gate contacts and GatPoly" below |
| GatPoly routing | gate nets only, one net's GatPoly at most 8 slots (2.04 um) wide | see "Gate contacts and GatPoly" below |
| Metal2 | horizontal on the tracks and vertical on the slots, 0.42 um or more from both rails | a neighbour above or below never meets it |
| in-cell Via1 | Metal2 of 0.29 × 0.20 um, its M2.c1 end caps across the wire | a horizontal Metal2 on the next track keeps 0.22 um from it |
| DigiBnd | not drawn | the rules relaxed inside DigiBnd (Cnt.c to 0.05 um) are never used |

The device bands are stated in the template as final numbers. tests/test_template.py derives
them again from the rule table and the stripes above, with `entrysync.template.derive_bands`.
The NMOS band starts above the substrate tie, clear of its Activ by Act.b and by the Gat.c end
cap plus Gat.d, and clear of its pSD strip by pSD.d and pSD.j. It ends NW.d below the NWell and
pSD.j below the pSD band. The PMOS band starts NW.c inside the NWell and pSD.c and pSD.i inside
the pSD band. It ends below the n+ tie by Act.b and by Gat.c plus Gat.d, and pSD.c and pSD.i
inside the top of the pSD band. Of these terms, pSD.j binds the lower NMOS edge and pSD.i the
upper PMOS edge.

## The grid in x

Gates sit on one contacted-poly pitch of 0.51 um, the sum of a GatPoly of 0.13 um (Gat.a), two
Cont-to-GatPoly spaces of 0.11 um (Cnt.f) and a Cont of 0.16 um (Cnt.a). The other candidates
are smaller. Cont to Cont needs 0.34 um (Cnt.a + Cnt.b), two gate-contact pads need 0.48 um
(Cnt.d, Gat.b) and two Metal1 pads over Conts need 0.44 um (M1.c1, M1.b). A slot is half the
pitch, 0.255 um, and slot k lies at x = 0.26 + 0.255 k um. Within a device row, slots
alternate between a diffusion contact and a gate, and every slot is also a Metal1 routing
column. Activ keeps 0.11 um from the cell's left and right edges, the larger of half of Act.b
(0.105 um) and pSD.c less the pSD past the edge (0.18 − 0.07 = 0.11 um), because a neighbour
need not bring pSD of its own. The PDK's cells keep their P+ Activ 0.19 um or more inside their
edges. The first slot is that 0.11 um and half a contact's Activ (0.15 um) from the left edge,
and the cell width rounds up to whole sites.

Source and drain contacts sit on tracks only, where the device's Activ encloses the Cont by
Cnt.c (0.07 um) in y. These are the tracks at 0.84 and 1.26 um in the NMOS band and at 2.52 and
2.94 um in the PMOS band. The track at 2.10 um has no contact window, because a Cont there needs
Activ down to 2.10 − 0.08 − 0.07 = 1.95 um, and the PMOS band starts at 2.06 um, above even the
Cont's lower edge at 2.02 um.

## Routing layers

Three layers carry the wiring of a cell. Metal1 is the cheapest, GatPoly comes next because of
its sheet resistance, and Metal2 is the dearest because the block router sees it as an
obstruction. Metal1 and Metal2 run horizontally on the six tracks and vertically on the slots.
Metal2 keeps 0.42 um from both rails, so that a cell in the row above or below never meets it.
A Via1 inside a cell carries Metal1 of 0.29 × 0.21 um (V1.c1 end caps in x, V1.c in y) and
Metal2 of 0.29 × 0.20 um, with its M2.c1 end caps across the wire. A horizontal Metal2 on the
next track then keeps 0.42 − 0.10 − 0.10 = 0.22 um from it, within M2.b (0.21 um). With the end
caps along the wire it would keep only 0.175 um. The kit's maximal deck checks M2.c1 on the two
sides of a Via1 that are not a corner, so the end caps may lie either way. A Metal1 node that
only a contact and a Via1 reach has less area than M1.d asks. It is given a pad of
0.29 × 0.32 um (0.0928 um²), which keeps M1.b from a wire on the next track, or a short wire.
No signal wire ends on a cell's left or right side.

## Gate contacts and GatPoly

A gate may be contacted wherever the rules allow it, not on one height. The place of a gate
contact is a node (slot, track) on the gate's own stripe, or on a slot that the net's GatPoly
reaches. The router derives these places for each placement from the drawn Activ and stripes,
and it offers only those. A gate contact is a Cont of 0.16 um on a GatPoly pad of 0.30 um
(Cnt.d on each side) under a Metal1 pad. It is allowed where the following hold.

| rule | what keeps it |
|---|---|
| Cnt.e (0.14 um) | the Cont from every Activ, the neighbours' included |
| Gat.d (0.07 um) | the GatPoly pad from every Activ |
| Gat.b (0.18 um) | the pad from the stripes of other gate nets, and from the net's own stripes unless it touches them |
| Cnt.f (0.11 um) | the Cont from the stripes of other gate nets |
| the cell's edges | the pad keeps half of Gat.b from each side |

Between the bands, the track at 1.68 um always qualifies on a column's own slot. The pad there
reaches from 1.53 to 1.83 um, 0.09 um above the NMOS band and 0.23 um below the PMOS band. In a
row that the column leaves without a device, a track qualifies only where the neighbours' Activ
is narrow or absent. A minimum diffusion break puts the neighbours' Activ 0.105 um from the gate
slot, so beside a PMOS of the full band (2.06 to 3.30 um) no track of the empty row qualifies.
Beside a PMOS of 0.84 um at its rail (2.37 to 3.21 um), the track at 2.10 um qualifies and
2.52 and 2.94 um do not.

GatPoly carries gate nets only, never a source or drain current. It runs vertically on gate
slots, where it extends a stripe through a row that the column leaves empty, and horizontally
between the bands and through empty rows. Every piece keeps Gat.a wide, Gat.b from other nets'
GatPoly and Gat.d from Activ. One net's GatPoly spans at most 8 slots, which is 2.04 um. Between
the bands GatPoly can only pass from one column to the next where both are of the same gate net,
or where the gate slot between them is empty, because it would otherwise meet the other net's
stripe. A pad on the slot next to its own stripe would leave notches of 0.255 − 0.15 − 0.065 =
0.04 um between pad and stripe. Such a pad is drawn with a run at the pad's full height of
0.30 um from the stripe, so that no notch is left. A pad two slots away leaves 0.295 um, which
is clear of Gat.b.

## Pins

Every signal pin is Metal1. The block router of the ihp-sg13g2 platform of
OpenROAD-flow-scripts lays Metal2 tracks at x = 0.42 k um, and its Via1 (Via1_XX) carries a
piece of Metal1 of 0.29 um × 0.21 um. A pin offers an access place where its Metal1 runs under
the whole width of that piece on a track and no other net comes within M1.b of it. The
project's router requires two such places at every offset of the cell against the track grid,
which is all 84 offsets of 5 nm, and so in both orientations. tests/test_pins.py counts them
again on the written GDS, apart from the router's own model. A horizontal run of four slot
steps (1.18 um of Metal1) gives two places at every offset, and so do two runs of three steps
on different tracks.

Each place must also keep the block router's own Via1 clear. Its Metal1 piece must keep M1.b
from other nets, and its Metal2 landing must keep M2.b from the cell's own Metal2. The landing is
taken as 0.29 × 0.29 um, which covers the Metal2 of both Via1_XX and Via1_XY of the platform's
technology LEF, whichever the block router takes. Note that a landing keeps Metal2 off the next
tracks as well, because 0.42 − 0.145 − 0.10 = 0.175 um is less than M2.b.

This rule is stricter than the PDK's own cells. By its LEF, pin A of sg13g2_inv_1 is 0.315 um
wide, so that piece fits on it only where a track falls within a window of 0.025 um. This is a
reading of the LEF, not a run of the block router. The rule costs area. entrysync_inv_x1 is
4 sites (1.92 um) wide where the PDK's sg13g2_inv_1 is 3 sites. In 3 sites each pin would need
two runs of three slot steps across the whole cell, four of the six tracks, and Y's runs on its
NMOS and PMOS contact tracks would have to be joined through Metal2 under A's runs, where the
landings of A's places must keep M2.b. Routed in 3 sites, the inverter ends INFEASIBLE with the
group pin_access:Y at every window margin (tests/test_layout.py keeps it at 4 sites).

## Stack access points and Metal3 rows

A cell of several stages, such as entrysync_sync2r_x1, places its stage cells side by side and
runs the nets that two stages share over them on Metal3. Each stage pin is reached from Metal3
by a stack of a Metal1 landing, a Via1, a Metal2 box and a Via2. The stage cell itself draws
none of it. It only keeps room for one such stack on every signal pin, its stack access point,
and the composition draws the stack there. The rows of the Metal3 wires are fixed by the
template, so that the stages of every composition meet on the same heights.

| stage pin | Metal3 row |
|---|---|
| RESET_B | 1.26 um |
| D and Q | 1.68 um |
| CLK | 2.10 um |

The rows lie on Metal1 tracks and 0.42 um apart. Two Metal3 wires of M3.a (0.20 um) on next rows
keep 0.22 um, within M3.b (0.21 um).

| part | size | kept clear |
|---|---|---|
| Metal1 landing | 0.29 × 0.21 um, as the block router's Via1 Metal1, on a Metal1 node of the pin's own net | other nets' Metal1 by M1.b, and the pin's own Metal1 touches it or keeps M1.b |
| Via1 | 0.19 um (V1.a) on the landing | |
| Metal2 box | 0.20 × 0.72 um along the slot, M2.a wide and of M2.d area (0.144 um²) | every other Metal2 of the cell by M2.b, the pin's own included |
| Via2 | 0.19 um (V2.a) on the pin's Metal3 row | |

The landing lies on the row's own track or on the track next to it. The box then holds both vias
with the end caps of M2.c1 and V2.c1, because 0.42 + 0.19 + 2 × 0.05 = 0.71 um is within its
0.72 um. The box keeps 0.42 um from both rails like all Metal2, and each Metal3 wire ends at least
half of M3.b (0.105 um) inside the cell's sides, past its outer Via2 by M3.c1 (0.05 um). Two
compositions abutted therefore keep M3.b between their wires.

The router holds one stack access point for every signal pin of a cell that its layout.toml
declares a stage (`stage = true`), as a hard constraint of its model ("The generator",
Routing). The Metal3 wires take 3 or 4 of the 7 or 8 Metal3 tracks that the block router of
the ihp-sg13g2 platform lays over a row, every 0.48 um from the die's origin.

## The tap in every slice

Each slice places one instance of entrysync_tap per site, as a GDS subcell at x = 0.48 k um.
entrysync_tap is a one-site row cell with rails, NWell, pSD and the two ties and nothing else.
Tie contacts are therefore never more than 0.48 um apart, and the latch-up rules LU.a and LU.b
(20 um) hold at any width. Its LEF class is CORE WELLTAP.

The subcell in a slice is drawn by the same function as build/gds/entrysync_tap.gds, with the
Metal1 pin shapes (8/2) and the labels VDD and VSS (8/25) of the standalone cell. A flow that
merges the GDS of several cells, as OpenROAD-flow-scripts does, then finds one definition of
entrysync_tap, and no shape of it is drawn twice. The slice labels its own rails in the top cell
as well, where `signoff` and the PDK's LVS deck read them.

The `original` check of `signoff` leaves cells with no device out of its comparison and says so
in a note, so tests/test_original.py stands in for it. The test reads the PDK's GDS where it
lies under $PDK_ROOT and copies nothing of it. It compares the Activ, GatPoly and Metal1 of
entrysync_tap with those of every PDK cell of the same size, in all eight orientations, after
moving each to the origin. entrysync_tap differs from each of them. sg13g2_fill_1, for one,
carries an Activ filler and a GatPoly piece.

## The PDK's KLayout LVS

Every cell with a layout is also held to the PDK's own KLayout LVS deck, apart from `signoff`'s
lvs check, which runs Magic and netgen. `make klvs`, part of `make check`, runs it on each cell
in a run folder of its own under build/klvs.

```
python -m entrysync.klvs CELL [--gds G] [--cdl C] [--runs build/klvs]
```

The command runs $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py with
`--combine_devices`, and with `--disable_tap_extraction` as soon as the script's `--help` lists
it. This PDK version lists no such option and refuses it. The script's exit code tells only of
a crash, because it exits 0 on a mismatch ("Design review findings", DR-15). The verdict comes
from the .lvsdb that the script leaves, read with klayout.db.LayoutVsSchematic. A cell passes
only when all of the following hold, checked in this order.

| condition | reason printed otherwise |
|---|---|
| the .lvsdb exists, is not empty and reads | `no .lvsdb ...`, `unreadable .lvsdb ...` |
| the schematic holds the top circuit | `the schematic holds no circuit CELL` |
| the top circuit has every port of the CDL | `the schematic's CELL lacks the port(s) ...` |
| a cell with logic has a device in it | `the schematic's CELL holds no device, so it reads as empty` |
| every circuit pair of the cross-reference matches | `the netlists do not match: ...` |
| each port lies on the layout net that a label of its name names | `the schematic's port P lies on the layout net N` |

The last condition is there because the deck compares by topology alone. An inverter whose CDL
has the nets of A and Y swapped in its devices matches in the deck. A cell that fails prints one
line starting with `entrysync.klvs: error:`, and the command exits with 1.

The table gives the behaviour of the deck, run with `--combine_devices` on
build/gds/entrysync_inv_x1.gds and entrysync_tap.gds by the tests of tests/test_klvs.py and by
`make klvs` on 2026-12-20, with the CDLs of tests/cases/klvs.

| layout and reference netlist | what run_lvs.py printed, and exit code | the .lvsdb | verdict |
|---|---|---|---|
| entrysync_inv_x1, its CDL (M lines) | `Netlists match`, 0 | the inverter on both sides, matched | pass |
| the same, the nets of A and Y swapped | `Netlists match`, 0 | matched by topology | fail, port Y on net A |
| the same, the NMOS 0.75 um wide for 0.74 um | `Netlists don't match`, 0 | no match | fail |
| the same in subcircuit form (X lines) | `Netlists don't match`, 0 | no circuit on the schematic side | fail, no circuit |
| the same ports with no device | `Netlists don't match`, 0 | no circuit on the schematic side | fail, no circuit |
| entrysync_tap, its CDL (ports, no device) | `Netlists don't match`, 0 | no circuit on either side | fail, a listed miss |
| entrysync_inv_x1 with `--disable_tap_extraction` | `unrecognized arguments`, 2 | none | not run |

The rule decks set no tolerance for sg13_lv_nmos and sg13_lv_pmos, so widths must agree
exactly. A width 1 nm wider already fails. Their custom_devices.lvs gives a tolerance of 5 % to
inductors and of 1 % to the area and perimeter of one other class only.

The first row also shows that the default leaves the ties out of the comparison. The slice holds
four entrysync_tap instances with eight tie contacts, and it matches a reference with no tie
device. entrysync_tap cannot be compared at all, because the deck keeps no circuit of a cell
with no device on either side, with `--top_lvl_pins` or `--no_simplify` as well. Its verdict
stands as a listed miss on signoff/pending, and `make klvs` fails if it ever passes, so that
the row is taken off. `signoff`'s lvs check passes entrysync_tap. The cdl writer refuses a CDL
in subcircuit form before any LVS sees it (tests/test_cdl.py), and the fault lvs_subckt_form
of the sign-off configuration writes one into a copy to show that this check fails on it.
