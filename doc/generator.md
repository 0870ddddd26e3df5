# The generator

The generator turns the schematic source of a cell into its CDL, its GDS and its LEF. This page
describes the cdl writer, the rule table, the placer and the router, the drawing step and the
LEF writer. Every command is run from the project root, and the project is run from its source
tree, never installed.

## The cdl writer

The cdl writer makes the flat netlist that LVS compares with the layout. It reads
cells/CELL/CELL.sp and cells/CELL/layout.toml and writes build/cdl/CELL.cdl. `make views`
copies the result over the committed cells/CELL/CELL.cdl.

```
python -m entrysync.cdl CELL [--out FILE]
```

The schematic source is read by the project's own SPICE reader (`entrysync.netlist`). It takes
the subset that the cell sources and the CDL use, which is comment lines, continuation lines,
.SUBCKT and .ENDS, the *.PININFO comment, element lines and key=value parameters. Anything else
is an error and is never skipped, so that no device or net is lost on the way to LVS. Numbers
take the SPICE scale factors, where M is milli and MEG is mega, and a value with no scale factor
is in base units (metres for w and l). A MOS device takes the parameters w, l, m and ng, and ng
must be 1, because any other value would change w.

Every call of a defined subcircuit is expanded. An inner net or device is named by its instance
and its own name, joined by an underscore in lower case, so that X1 with net q gives x1_q. VDD,
VSS and the nets bound to ports keep their names. The metastability testbench of the plan
observes a stage by such a name, which `signoff extract` keeps (the plan, Section 9). Two
different nets or devices that would share one flat name are an error. A call of an undefined
subcircuit stays an X element, which the guard then refuses.

A schematic may take its subcircuits from other files by `.include PATH`, as
entrysync_sync2r_x1 takes the unchanged flop from cells/entrysync_dffr_x1/entrysync_dffr_x1.sp.
The path is resolved relative to the folder of the including file, and the subcircuits of the
included file are read as if they stood in the including file. An included file may include
further files. A file that cannot be read, an include loop, a file included a second time and a
subcircuit defined in two files are errors that name the file and the line. An .include line
without exactly one path, or inside a .SUBCKT, is refused in the same way. Note that ngspice
tries a relative path from the folder it runs in and from the folder of the top deck before the
folder of the including file, so a run folder must hold no other file at that path. The CDL is
flat, and its reader refuses an .include line.

The CDL starts with three comment lines that name the command and the sources. The sources are
named relative to the project root, the nearest folder above the source that holds
pyproject.toml, so that the bytes do not depend on the folder the command runs in. The schematic
is named first, then each included file in the order it is read, then layout.toml. Each device
is written as an M line with m, w and l, and widths are written with the shortest digits that
read back as the same number, so that 740n and 0.74u both give 0.74u. The same input always
gives the same bytes.

Before the CDL is written, and wherever a CDL is read for layout, the guard checks it against
what the PDK's KLayout LVS deck needs. The CDL is refused in the following cases.

| case | reason |
|---|---|
| more or fewer than one subcircuit | a cell's CDL holds one |
| an X line | the LVS deck reads the subcircuit form as an empty schematic |
| any element letter other than M | the cells hold only MOS devices |
| a model other than sg13_lv_nmos or sg13_lv_pmos | only the 1.2 V devices are used |
| a port with no *.PININFO direction | the LEF writer takes each pin's direction from it |
| a physical-only cell with a device, or with ports other than VDD and VSS | such a cell is drawn from the template alone |
| a cell with logic and no M device | its schematic would be empty |

A cell is physical-only when its layout.toml sets `physical_only = true`. An error is printed as
one line starting with `entrysync.cdl: error:`, and the command then exits with 1.
tests/test_cdl.py covers the writer, the guard and the reader, with inputs in tests/cases/cdl/.

## The rule table

rules/sg13g2.toml holds every width, spacing, enclosure, extension and area that the placer,
the router and the writers use, each under the name of the rule in "SG13G2 Layout Rules". No
rule value is written anywhere else in the code, and a rule that is not in the table is an
error when it is read, never a default. Values may be stricter than the PDK's, never looser.
Every length must lie on the manufacturing grid of 0.005 um, and areas are exempt.

| field | meaning |
|---|---|
| value | the number, in um, or in um² for an area |
| sense | `min` when ours must be at least the PDK's, `max` when at most, `exact` for a fixed size equal to the PDK's |
| section | the section of "SG13G2 Layout Rules" that states the rule |
| deck | `main` when the table deck of run_drc.py checks the rule, `maximal` when only sg13g2_maximal.drc does |
| kit_key | the key in the PDK's rule values, where it is not the name with "." replaced by "_" |
| text | the wording of the rule |

Note that run_drc.py runs the maximal deck as well unless it is given --disable_extra_rules.

tests/test_rules.py compares each entry with the PDK's rule values in
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json. A rule with
no key there, such as M2.c1, is compared with the value that sg13g2_maximal.drc states in the
description of its output ("... = 0.05"). The test fails on a looser, missing or unparsed entry,
and on any rule that the code reads but the table lacks.

The rules that the PDK relaxes inside the DigiBnd marker (16/0) are listed apart, under
`digibnd`. Slices carry no DigiBnd marker, so the stricter values hold and the relaxed ones are
never used. They are listed so that the choice is visible, and each must equal the PDK's value.

## The placer and the router

The layout is made in two steps. The solve places and routes the cell and writes the solution
to build/layout/CELL.json, and the drawing step reads that file alone and writes
build/gds/CELL.gds. A change that only alters geometry is therefore drawn again without a new
solve.

```
python -m entrysync.layout solve CELL [--cdl C] [--config L] [--solution S]
python -m entrysync.layout draw CELL [--solution S] [--out G]
```

Each cell's generator input is cells/CELL/layout.toml. `--config` solves with another input
for the same cell, such as the trial inputs of entrysync_dffr_x1 in tests/cases/dffr_layout/,
and an input whose `cell` names another cell is an error.

| key | meaning |
|---|---|
| `physical_only`, `sites` | a cell drawn from the template alone, such as entrysync_tap |
| `stage` | true for a stage of the cells of several stages, whose every signal pin keeps a stack access point |
| `[stacks]` | for a stage, the place of each pin's stack access point as `[slot, y]`, the slot and the track of its Via1 in um |
| `[compose] order` | a cell of several stages, composed of the stage instances of its schematic from left to right |
| `[place] max_conflicts` | the conflict count of each placement step |
| `[place] max_sites` | the widest cell the placement may take, in sites |
| `[place] order` | device names, one for each gate column, in the order from left to right; `"\|"` between two names asks for an empty gate slot there |
| `[route] max_conflicts` | the conflict count of the routing solve |
| `[route] spare_sites` | sites added to the least width that the devices need |
| `[route] offset` | free slots before the placement, 0 when not given |
| `[route] margin` | how many slots each net's window reaches past its outermost terminals |
| `[route] rounds` | rounds of negotiated routing that propose trees, 30 when not given |
| `[route] choices` | choices of the most nets that fit, each routing the rest again, 8 when not given |
| `[route] reserve` | pins that hold one Metal1 track from edge to edge, by its height in um |
| `[pins]` | `left` or `right` for each signal pin that must have its access places on that side, which is the two thirds of the cell on that side |

Every CP-SAT solve runs with one worker, the random seed 1 and a limit by conflict count, never
by seconds. A solve that ends INFEASIBLE is an error, and the error names the constraint groups
of a sufficient set of assumptions for the infeasibility, read from one further solve in which
each group stands behind an assumption literal. A solve that ends UNKNOWN at its count is an
error that names the count, and for routing the window margin too. Neither ever falls back to
another layout. The same inputs give the same solution and the same GDS bytes.

### Devices and columns

Each M line of the CDL is a device. A device wider than its band is folded into the fewest equal
fingers that fit the band, and a width that does not split into fingers on the 5 nm grid is an
error. The finger count is fixed before placement. The i-th NMOS of a gate net is paired with
its i-th PMOS into one gate column, and a device with no partner gets a column of its own.
Devices with m above 1 are refused.

A device narrower than its band sits where its Activ holds the most contact windows. Of those
places it takes the one nearest its rail when a source or drain is on a supply, so that the
supply contact reaches the rail without crossing a track, and otherwise the one nearest the
track between the bands.

### Placement

The placement chooses the order of the columns and the flip of each device, so that neighbours
share a diffusion where the nets that touch are equal, and leave one empty gate slot (a break)
where they are not. A lower bound on the breaks is computed from the folded netlist first. In
each row, the devices are the edges of a graph whose nodes are nets, and a connected part of it
with 2k odd nets needs at least k strips of diffusion (one when k is 0). Strips are parted by a
break or by a column with no device in that row, so the bound of a row is the strip count less
one less the columns without a device in it, and the bound of the cell is the larger of its two
rows.

The first step minimises the breaks and stops at the first solution that meets the bound. The
bound only stops the search and is never a constraint, so a result above it is legal at the
count, and its gap is reported. The second step keeps at least that many breaks and weighs, in
this order, how far the worst cut exceeds its offer, the empty gate slots it adds, the density
(the most nets that cross one cut between gate slots) and the sum of the nets' spans over column
positions. Where layout.toml sets `max_sites`, the second step may spend the width up to it on
empty gate slots where a cut needs room. Otherwise the width stays that of the first step. Pin
sides and the column order of layout.toml are hard constraints in both steps.

Each cut between two gate slots has an offer, counted before any routing from the boxes that the
drawing step would draw around it. These are a contact on each diffusion at the cut that must be
contacted (on the window nearest its rail for a supply, with its wire to the rail, and nearest
the middle of the cell for a signal), the join of an output whose NMOS and PMOS diffusions meet
at the cut (Metal1 on an empty gate slot beside it, else Metal2 at the cut from Cont to Cont),
and the gate contact of each neighbouring column between the bands. A track of Metal1 or Metal2
is offered where a wire across the cut keeps its layer's space from all of these boxes. GatPoly
adds one where both neighbouring columns are of one gate net. The nets across a cut are those
with a column on each side, less the nets whose contact lies on the cut, which run on their own
contact's track. A placement whose densest cut still has more nets across it than its offer is
an error that names the cut, its neighbours, its nets and its offer, before any routing. The
solution file lists every cut with its nets and offer.

### Routing

The placement sits in the cell at the offset of layout.toml, and the cell is the least width
the devices need plus the spare sites. The router works on a grid of three layers. Metal1 and
Metal2 run on the template's six tracks at every slot, horizontally and vertically, and Metal2
never within 0.42 um of a rail. GatPoly carries gate nets only. Its nodes lie on the same grid,
and it runs vertically on gate slots only. Each source or drain that must be joined is contacted
on a track whose contact window lies inside its Activ. Each gate is a terminal whose nodes are
the tracks that its stripe covers, and it is contacted through a gate contact, a Cont on a
GatPoly pad under a Metal1 pad (The entrysync slice template, Gate contacts and GatPoly). The
places where a net may put GatPoly and gate contacts are derived for each placement from the
drawn Activ and stripes, by the rules in that section.

| element | layer and shape |
|---|---|
| `u1`, `h1`, `v1` | a Metal1 node, and a wire to the next slot or track |
| `a1` | a Metal1 pad of 0.29 × 0.32 um that meets M1.d alone |
| `u2`, `h2`, `v2` | a Metal2 node, and a wire to the next slot or track |
| `via` | a Via1 with its Metal1 and Metal2 pads |
| `rail` | a Metal1 wire from the outer track to the rail |
| `up`, `hp`, `vp` | a GatPoly node, and a wire to the next slot or, on a gate slot, track |
| `gc` | a gate contact on its node |
| `gjr`, `gjl` | a gate contact one slot right or left of its own stripe, joined to it at the pad's full height |

Each net may use only the slots of its window, which reaches `margin` slots past its outermost
terminals. A supply net's window is the union of such reaches around each of its terminals,
because each of them only needs to reach the rail. Before any solve, each net is checked on its
own. Its terminals must join through the free places of its window, and a pin must find in its
window a place for its access runs. Otherwise the build stops and names the net and the margin.
A window is never widened automatically.

The routing is a choice among trees, in three stages. First, negotiated routing proposes trees.
In each round every net that holds a contested place, a flawed tree or no tree is routed again
by a shortest-path search from its tree to each of its terminals in turn, against the others'
trees of that moment and a history cost on every place that was contested in earlier rounds.
Each node and each wire is priced by how many other nets' elements it would come too near. A
pin tries its plain tree and the access runs nearest its terminals and least crowded, where a
run is one horizontal run or two runs of equal span on two tracks. Its landings on the run keep
the other nets' Metal2, and their area pads, away. At the end of each round every net still in
conflict is routed again with every place near another net's tree forbidden. Where that finds
no tree, the net is routed against the rails alone and the nets its tree displaces are routed
again in the same manner, and all of it is undone if one of them finds no tree. The rounds stop
when no place is contested and no tree is flawed, or when the count of rounds is spent.

Every tree is drawn on its own with klayout.db and checked for the rules that one net must keep
by itself. These are the width, space and notch and the least area of Metal1, Metal2 and
GatPoly, the space of Via1 and of Cont, GatPoly off the net's stripes against Activ (Gat.d), a
gate Cont against Activ (Cnt.e), and the widest piece of GatPoly. A tree that breaks one of them
is searched again, up to three times, each time without the wires, vias and pads that come
within a Metal1 space of a flaw found so far. A tree that still breaks a rule is never offered
to the CP-SAT model.

Second, the CP-SAT model chooses up to `choices` times (8) among each net's most recent 48
trees, and its current one, the trees of the most nets that fit together. A net left out counts
more at the next choice, so that the next choice leaves out others. The nets left out are routed
again around the chosen trees, and where one finds no tree, it negotiates for 12 rounds with the
nets that a tree of its own would displace, all other trees held firm. Third, once a choice
leaves no net out, or the choices are spent, the model chooses one tree for every net at the
least cost. An INFEASIBLE result there is the error of the build.

In the model each element of the grid is on exactly when the chosen tree holds it. Two nets never
use shapes that overlap or come within their layer's spacing. The shapes are the boxes that the
drawing step draws, and the spacing is the rule table's. A pair that a larger shape's own node
already keeps apart is left out. Each signal pin must offer two places for the block router's
Via1 at every phase of the Metal2 track grid. The objective is the least cost of wire and vias,
weighted as in the negotiation, and then the most source and drain contacts.

Every tree that a choice takes stays among the trees of its net for the later choices and for
the last model, so that the last model holds at least the nets that the last choice fitted.

The constraint groups are `spacing`, `pin_access:PIN` for each pin, `stack_access:PIN` for each
pin of a stage, and `trees:NET` for each net, which holds the choice of one tree. The solution
file gives the rounds of negotiation and the nets left out at each choice.

### Stack access points

Each signal pin of a stage keeps room for the stack that a cell of several stages draws on it,
a Metal1 landing, a Via1, a Metal2 box along its slot and a Via2 on the pin's Metal3 row (The
entrysync slice template, Stack access points and Metal3 rows). The stack is an element of the
pin's net, of the kind `stack`, `stack_up` or `stack_down` as its Via2 lies on the Via1's track
or one track above or below it. It is never drawn in the stage itself.

layout.toml gives each pin's stack under `[stacks]`, and the router holds it as a hard
constraint. The stack belongs to the pin's net before any routing, so that every tree of the
pin grows from its landing and is checked with its landing and box as drawn. Other nets lose
the Metal1 nodes within M1.b of the landing and every net loses the Metal2 nodes whose Via1 pad
would come within M2.b of the box, the pin's own included. In the CP-SAT model the stack's
Metal1 and Metal2 are shapes of the pin's net like any other, so that every other net keeps its
spacing from them, and the group `stack_access:PIN` asks one stack of every routed pin. The
block router's landings of a pin may meet the pin's own stack, because a cell of several stages
draws the stack as that pin's metal. Where `[stacks]` leaves a pin out, the negotiation takes
the stack as one more terminal of the pin, among the places of its window on the row's track
and the tracks next to it, and each tree carries the stack it was found with. Every trial of
entrysync_dffr_x1 that left the choice to the router ended INFEASIBLE, in 29 and 30 sites and
two column orders, so its layout.toml gives all four stacks (signoff/pending,
`entrysync-own:generator:stack_choice`). Its RESET_B and Q lie at the cell's edges, where the
flop draws no Metal2, D above its gate and CLK on its access run.

Before routing, the capacity count of the placement takes each stack at its slot. The landing
takes its track from the cut for the pin itself, and the Metal2 box takes from the offer every
track that a wire across the cut would bring within M2.b of it. A stack on a cut whose nets
then exceed its offer stops the build and names the pin, its slot and the count. A stack on a
gate slot is left to the router. For a pin without a given place, the count takes the slot of
the most room among those the pin crosses, contacts or has a gate beside. The solution file
lists each pin's slot, nets and offer under the placement's `stacks`.

### Drawing

The drawing step places one instance of entrysync_tap at every site, draws each device's Activ,
each column's GatPoly stripe and the source and drain contacts, and draws each net's Metal1,
Via1, Metal2, GatPoly and gate contacts from the same boxes that the tree check used. The Activ
and the stripes come from one function that the router's checks use as well. A pin is labelled
on Metal1 (8/25 and 8/2) on its first access run. The step repairs nothing. After drawing it
measures each island of Metal1 and Metal2 against M1.d and M2.d and stops with an error if one
is too small. entrysync_tap is drawn by the same function in every GDS that holds it, with its
pins and labels, so that a flow that merges several GDS files finds one definition.
tests/test_layout.py compares the entrysync_tap of every built GDS with
build/gds/entrysync_tap.gds.

### Cells of several stages

A cell of several stages, such as entrysync_sync2r_x1, is composed of stage cells and never
solved as one. Its schematic holds only stage instances, and its layout.toml names them from
left to right under `[compose] order`. The solve reads the schematic, the stages' solutions
from the folder of its own solution file (build/layout/) and writes the composition's solution.
The drawing step reads that solution, the stages' solutions and their GDS from the folder of
its output (build/gds/).

Each stage sits one after the other at y = 0, unmirrored, and its cell is copied from its own
GDS unchanged, with the entrysync_tap inside it, so that a flow that merges the GDS files finds
one definition of each. A net that the schematic binds to pins of two or more stages spans
them. Each pin of such a net gets its stack at the stage's stack access point, and one Metal3
wire on the net's row joins the stacks, reaching M3.c1 past the outermost Via2. All of a net's
stage pins must have one row, or the composition stops. The composition draws nothing else in a
stage. The top cell carries the prBoundary over the whole width, the rails' labels, a pin and a
label on the Metal3 wire of each port that spans the stages (CLK, RESET_B) and on the stage's
Metal1 of each port that one stage carries alone (D, Q).

Before drawing, the composition checks that each stack lands on a Metal1 node of its own pin's
net with its Via2 on its net's row, that the stacks of different nets keep M1.b, M2.b and V2.b
from one another, and that every Metal3 wire keeps M3.b from the others and ends at least half
of M3.b inside the cell's sides. A failure stops the build with the nets concerned.
tests/test_compose.py covers the plan, these checks and their inputs on stage solutions
written in the test, and abuts two built entrysync_sync2r_x1 to check their Metal3.

## The LEF writer

The LEF writer makes the abstract of a cell from its GDS and its CDL. The abstract tells a
router the size and site of the cell, where the metal of each port lies, how much gate and
diffusion each signal pin reaches, and which other metal it must avoid.

```
python -m entrysync.views.lef CELL [--gds G] [--cdl C] [--out L]
```

The inputs default to build/gds/CELL.gds and build/cdl/CELL.cdl and the output to
build/lef/CELL.lef. Any error, KLayout's own included, is printed as one line starting with
`lef:`, and the command then exits with 1.

| LEF statement | written from |
|---|---|
| CLASS | CORE for a cell with a signal pin, CORE WELLTAP for a cell with supplies only |
| SIZE, ORIGIN 0 0 | the prBoundary (189/4), one rectangle at the origin, one site high and whole sites wide |
| SITE, SYMMETRY X Y | the site of the slice template, CoreSite |
| PIN order and DIRECTION | the .SUBCKT line and *.PININFO of the CDL (I is INPUT, O is OUTPUT, B is INOUT) |
| USE | POWER for VDD and GROUND for VSS, both with SHAPE ABUTMENT, and SIGNAL for every other pin |
| ANTENNAGATEAREA, ANTENNAMODEL OXIDE1 | the gate area that the pin's net reaches, in every stage of the cell |
| ANTENNADIFFAREA | the diffusion area that the pin's net reaches, in every stage of the cell |
| PORT | the merged Metal1, Via1, Metal2, Via2 and Metal3 of the pin's net |
| OBS | all other Metal1, Via1, Metal2, Via2 and Metal3, what is left when the port nets are taken away (each is a whole connected piece, so no other net is cut) |

The GDS must have a database unit of 0.001 um, because the numbers are written from whole
database units. The nets are found by connectivity in klayout.db, from Metal3 through Via2,
Metal2, Via1 and Metal1 and through Cont down to GatPoly and diffusion. Diffusion is Activ NOT
GatPoly, so the source and the drain of a device are separate nodes, and the gate (GatPoly AND
Activ) joins the net of its GatPoly and touches no diffusion. The shapes of subcells are
flattened. In a cell of several stages, such as entrysync_sync2r_x1, the net of a port therefore
reaches the gates and diffusions of every stage that its Metal3 wire joins, and its antenna
areas are their sums.

A port's net is named by the text label on Metal1 (8/25), Metal2 (10/25) or Metal3 (30/25) that
lies on it in the top cell itself, while labels in subcells name nothing. Note that each stage
keeps its own labels, so the Q of stage 1 and the D of stage 2 both lie on the net between them.
That net is no port, and these labels make no error because they lie in the subcells. A label on
no metal of its own layer, a label that names no port, two port labels on one net, one name on
two nets, a port with no label and a signal pin that reaches no device are all errors.

The abstract starts with two comment lines that name the command and the inputs and say that the
file must not be edited. ANTENNAMODEL is written before the gate area that it qualifies, and the
diffusion area carries no model. The metal is written as merged rectangles in a fixed order,
with horizontal pieces preferred so that a rail stays one full-width rectangle, and a shape that
is not Manhattan is an error. The layers are written by the names of the technology LEF of the
ihp-sg13g2 platform, which are Metal1, Via1, Metal2, Via2 and Metal3. A layer on which a pin or
the obstructions have no shape is left out, so the abstract of a single-stage cell, which has no
Via2 or Metal3, names neither. The abstract holds no date or time, so the same inputs give the
same bytes.

tests/test_lef.py draws toy cells with klayout.db and writes their GDS to a temporary folder,
because GDS files are never committed. Their CDLs are kept in tests/cases/lef/. The toy inverter
has a prBoundary of 1.44 × 3.78 um, Metal1 rails VSS and VDD, and one NMOS and one PMOS that
share a GatPoly stripe. Its gate contact lies under a Metal1 pad labelled A, its drain contacts
under a Metal1 strap labelled Y, and its source contacts are strapped to the rails. One
unlabelled piece of Metal1 must land in OBS. The abstracts of the toy inverter and the toy tap
are compared byte for byte with LEF files kept in tests/cases/lef/. The toy pair abuts two
instances of a toy stage, which is the toy inverter widened to 1.92 um by a gate on CLK. Its top
cell joins the two CLK pins on a Metal3 wire, which must appear in the PORT of CLK, and joins
the Q of stage 1 to the D of stage 2 on a Metal3 wire, which must land in OBS.

The Via1 cuts are written because the block's router must keep its own Via1 at V1.b from them.
Without them, a router Via1 on the clock net of cdc_demo stood 0.005 um from a Via1 inside
entrysync_dffr_x1 (see "The cdc_demo block").

tests/test_antenna.py checks the committed LEF of entrysync_inv_x1 against a hand calculation
from its schematic. Every gate is Gat.a (0.13 um) long, so the gate area on A is
(Wn + Wp) × 0.13 um. Each drain is unshared, so its Activ runs from the edge of the gate to the
far edge of the Cont plus Cnt.c. That is a slot (0.255 um, half the contacted-poly pitch) plus
Cnt.a / 2 plus Cnt.c minus Gat.a / 2, or 0.34 um, and the diffusion area on Y is
(Wn + Wp) × 0.34 um.
