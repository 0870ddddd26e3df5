# The entrysync slice template

Every entrysync cell is a slice of one height, laid out on one grid. The numbers live in
template/slice.toml and the rule values in rules/sg13g2.toml; the placer, the router and the
writers read those two files and nothing else. This page draws the template and says where each
number comes from. Rule names are those of "SG13G2 Layout Rules".

## The slice in y

```
 y (um)
 4.17 ─────────────────────────────────────────── NWell top (NW.e: 0.24 past the n+ tie)
 3.93 ┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄ n+ tie Activ 3.63 … 3.93, one Cont a site
 4.00 ███████████████████████████████████████████ VDD rail, Metal1 3.56 … 4.00
 3.78 ═══════════════════════════════════════════ cell top (prBoundary)
 3.60 ─────────────────────────────────────────── pSD band top (pSD.d1: 0.03 below the n+ tie)
 3.30 ┌─────────────────────────────────────────┐ PMOS band top (pSD.i: 0.30 inside pSD)
 2.94 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 6   PMOS contacts
 2.52 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 5   PMOS contacts
 2.10 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 4   (no contact window)
 2.06 └─────────────────────────────────────────┘ PMOS band bottom (NW.c: 0.31 inside NWell)
 1.76 ─────────────────────────────────────────── pSD band bottom
 1.75 ─────────────────────────────────────────── NWell bottom
 1.68   · · · · · · · · · · · · · · · · · · · ·   Metal1 track 3   every gate contact
 1.44 ┌─────────────────────────────────────────┐ NMOS band top (NW.d: 0.31 below NWell)
 1.26 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 2   NMOS contacts
 0.84 │ · · · · · · · · · · · · · · · · · · · · │ Metal1 track 1   NMOS contacts
 0.48 └─────────────────────────────────────────┘ NMOS band bottom (pSD.j: 0.30 from the tie's pSD)
 0.18 ─────────────────────────────────────────── pSD tie strip -0.18 … 0.18
 0.00 ═══════════════════════════════════════════ cell bottom; VSS rail, Metal1 -0.22 … 0.22
      ┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄ p+ tie Activ -0.15 … 0.15, one Cont a site
```

| item | value | why |
|---|---|---|
| site | CoreSite, 0.48 um × 3.78 um | the kit's site: slices share rows with sg13g2_stdcell |
| height | 3.78 um, 9 Metal1 pitches of 0.42 um | one row |
| rails | Metal1 0.44 um wide on y = 0 (VSS) and y = 3.78 um (VDD), full width | abut with the kit's rails |
| NWell | y = 1.75 … 4.17 um, x = −0.24 … w + 0.24 um | merges with a neighbour's and with the bit above in a bank |
| pSD | tie strip y = −0.18 … 0.18 um; PMOS band 1.76 … 3.60 um; x = −0.07 … w + 0.07 um | same edges as the kit, so no implant notch at a junction |
| ties | p+ Activ −0.15 … 0.15 um, n+ Activ 3.63 … 3.93 um, one Cont each at the site's centre | drawn by entrysync_tap, one instance a site |
| NMOS band | 0.48 … 1.44 um | bottom: pSD.j (0.30 um) from the pSD tie strip; top: NW.d (0.31 um) below NWell |
| PMOS band | 2.06 … 3.30 um | bottom: NW.c (0.31 um) inside NWell; top: pSD.i (0.30 um) inside the pSD band |
| Metal1 tracks | 0.84, 1.26, 1.68, 2.10, 2.52, 2.94 um | 0.42 um pitch; tracks at 0.42 and 3.36 um would come within M1.b of the rails |
| gate track | 1.68 um, the only track between the bands | a gate Cont there keeps Cnt.e (0.14 um) from both bands |
| Metal2 | vertical, on slots, 0.42 um or more from both rails | a neighbour above or below never meets it |
| DigiBnd | not drawn | the rules relaxed inside DigiBnd (Cnt.c to 0.05 um) are never used |

tests/test_template.py derives both bands again from the rule table and the stripes above; the
function is `entrysync.template.derive_bands`. The lower NMOS edge also clears Act.b and the
Gat.c end cap plus Gat.d above the p+ tie, and the upper PMOS edge clears Act.b, Gat.c plus Gat.d
and pSD.c below the n+ tie; pSD.j and pSD.i bind.

## The grid in x

Gates sit on one contacted-poly pitch: GatPoly 0.13 um (Gat.a), two Cont-to-GatPoly spaces of
0.11 um (Cnt.f) and a Cont of 0.16 um (Cnt.a) make 0.51 um. The other candidates are smaller:
Cont to Cont 0.34 um (Cnt.a + Cnt.b), two gate-contact pads 0.48 um (Cnt.d, Gat.b), two Metal1
pads over Conts 0.44 um (M1.c1, M1.b). A slot is half the pitch, 0.255 um; slot k lies at
x = 0.255 + 0.255 k um. Within a device row, slots alternate between a diffusion contact and a
gate; every slot is also a Metal1 routing column. The first slot keeps half of Act.b
(0.105 um) between the Activ edge and the cell's left edge, and the cell width rounds up to
whole sites.

Source and drain contacts sit on tracks only, where the device's Activ encloses the Cont by
Cnt.c (0.07 um) in y: tracks 0.84 and 1.26 um in the NMOS band, 2.52 and 2.94 um in the PMOS
band. Track 2.10 um has no contact window: the PMOS band starts at 2.06 um, 0.04 um short of
the 2.10 − 0.08 − 0.07 = 1.95 um that a Cont there needs. A gate is contacted on track 1.68 um,
over itself or, through a GatPoly jog, over the diffusion slot beside it when the gate slot
beyond holds no gate.

## Pins

Every signal pin is Metal1. The block router of the ihp-sg13g2 platform of
OpenROAD-flow-scripts lays Metal2 tracks at x = 0.42 k um, and its Via1 carries a
0.29 um × 0.21 um piece of Metal1. A pin offers an access place where its Metal1 runs under the
whole width of that piece on a track, and no other net comes within M1.b of it. The router
requires two such places at every offset of the cell against the track grid (all 84 offsets of
5 nm) and so in both orientations; tests/test_pins.py counts them again on the written GDS.
A horizontal run of four slot steps (1.18 um of Metal1) gives two places at every offset, and
so do two runs of three steps on different tracks. This rule is stricter than the kit's own
cells: by its LEF, sg13g2_inv_1's pin A is 0.315 um wide, so that piece fits on it only where a
track falls within a 0.025 um window (a reading of the LEF, not a run of the block router). It costs
area: entrysync_inv_x1 is 4 sites (1.92 um) wide where the kit's sg13g2_inv_1 is 3 sites
(the run of `make` named in docs/budget.md).

## The tap in every slice

Each slice places one instance of entrysync_tap per site, as a GDS subcell at x = 0.48 k um.
entrysync_tap is a one-site row cell with rails, NWell, pSD and the two ties and nothing else,
so tie contacts are never more than 0.48 um apart and the latch-up rules LU.a and LU.b (20 um)
hold at any width. Its LEF class is CORE WELLTAP. The `original` check of `signoff` does not
compare cells with no device, so tests/test_original.py compares entrysync_tap's Activ, GatPoly
and Metal1 with those of every kit cell of its size, in all eight orientations; it differs from
each (sg13g2_fill_1, for one, carries an Activ filler and a GatPoly piece).

## The kit's KLayout LVS deck (design review, DR-15)

The project's own second LVS run with the kit's run_lvs.py is not built yet (signoff/pending,
entrysync-own:klvs). When it is, it must not read the script's exit code as the verdict. This
is the kit's behaviour, run on build/gds/entrysync_inv_x1.gds on 2026-12-19 with
`--combine_devices`:

| reference netlist | what run_lvs.py printed | exit code |
|---|---|---|
| the CDL of the cdl writer (M lines) | `Congratulations! Netlists match.` | 0 |
| the same CDL with `XMN0`, `XMP0` (subcircuit form) | `Netlists don't match`, `Errors 1` | 0 |
| the CDL of the cdl writer, with `--disable_tap_extraction` | `run_lvs.py: error: unrecognized arguments: --disable_tap_extraction` | 2 |

```
python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
  --layout=entrysync_inv_x1.gds --netlist=entrysync_inv_x1.cdl \
  --topcell=entrysync_inv_x1 --run_dir=lvs --combine_devices
```

The first row also shows that the default leaves the ties out of the comparison: the slice holds
four entrysync_tap instances with eight tie contacts, and it matches a reference with no tie
device. The `--help` of this kit version lists no --disable_tap_extraction option; the run adds
the flag as soon as it does. The cdl writer refuses a CDL in subcircuit form before any LVS
sees it (tests/test_cdl.py).
