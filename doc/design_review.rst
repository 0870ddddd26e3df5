Second review of the plan: cases that held
===========================================

A second review of the plan and the specification found five cases by reading; nothing was
simulated for it. Each case below was read against the plan and, where a part exists, against
what the project has built. All five hold for the plan as written. Four concern parts that are
not built yet (the metastability bench and the characteriser); for those, the rule that the
part must keep is written here and the case stands on signoff/pending under the key given. The
fifth (antenna figures) is fixed in the slice LEF built now and stays open for the bank and the
routed block.

No simulation was run for cases 1 to 4: the bench and the characteriser they concern do not
exist yet, and no cell with a latch is laid out. Each will be shown by the shortest run that
exposes it when its part is built.

Case 1. A slow slave reads fast when sampled around the master's balance point
------------------------------------------------------------------------------

The plan's step 5 of the bisection bench samples the slave's slope at Δ₀ + 10⁻ᵏ ps, where Δ₀ is
the master's balance point. With CLK falling 2τ_m after the nominal clock-to-Q, the master is
still undecided only within about (T_w/2)·e⁻² of Δ₀, some 2.4 ps for T_w = 36 ps. The slave has
its own balance point, moved by its trip-point offset and clock coupling. If that point lies
0.04 ps from Δ₀, the four samples sit 0.14, 0.05, 0.041 and 0.0401 ps from it, and a fit against
ln(Δ − Δ₀) gives a slope near a sixth of the true τ_s. Step 5 names no residual check, and
tau_agree bounds only the master.

Rule for the bench when it is built: with the early CLK fall applied, bisect the slave's own
balance point Δ₀ₛ to the same resolution, sample from the capture side of Δ₀ₛ, and apply the 2 %
residual check to the slave's fit as to the master's. The run count grows by one bisection
(about 27 transients); the plan's limit of 40 transients a corner rises with it, by count.
Pending: ``entrysync-own:review2:slave_balance``.

Case 2. The further stage of sync3r gets a whole period
--------------------------------------------------------

The plan's MTBF(f) credits each stage beyond the second with a whole period 1/f at the slower
τ. Stage 2 must also produce its output and meet stage 3's setup, so it loses t_cq,nom + t_su as
stage 1 does. With τ = 40 ps, t_cq,nom = 169 ps, t_su = 109 ps and T_w = 36 ps at 1 GHz, the plan's
formula allows 331 + 391 + 1,000 = 1,722 ps and an MTBF near 8,700 years; the true resolving time
is 1,444 ps and the MTBF near 8 years, under the 1,000-year bar. The hand calculation of the
unit tests would use the same formula and agree with the error.

Rule: each further stage adds 1/f − t_cq,nom − t_su, not 1/f; the hand calculation in the unit
tests uses the corrected formula and includes this 1 GHz point, whose two answers differ by a
factor of about e^(278/40) ≈ 1,000. Pending: ``entrysync-own:review2:further_stage_time``.

Case 3. Setup taken at the edge of metastability
------------------------------------------------

The plan's constraint bisection passes a point when the first stage settles right before the
next CLK edge, however late. Bisected to 0.25 ps, the setup then lies about 0.25 ps from the
balance point, where clock-to-Q is longer than nominal by τ·ln((T_w/2)/0.25 ps), about 171 ps
for τ = 40 ps and T_w = 36 ps. Static timing would use the nominal delay for the next path.
Hold, recovery and removal have the same fault.

Rule for the characteriser: a constraint point passes only when the value is right and the
clock-to-Q of the first stage is at most 10 % above its value with early, stable inputs.
Pending: ``entrysync-own:review2:constraint_pushout``.

Case 4. sync3r's second stage is never measured
-----------------------------------------------

The bench observes only the first stage and uses its τ for every further stage. The router lays
each cell out flat, so stage 2's latch nodes can carry more wire than stage 1's; a stage 2 at
60 ps against a stage 1 at 40 ps leaves the MTBF at 1 GHz about e^8.3 (4,000 times) lower than
computed, and no row looks at stage 2.

Rule for the bench: for sync3r (and any cell whose MTBF credits a further stage), run the
bisection on the second stage as well, driving its input directly in the extracted netlist, and
use that stage's own τ in its term of MTBF(f). Pending: ``entrysync-own:review2:second_stage_tau``.

Case 5. No antenna figures for the block's router
-------------------------------------------------

Without ANTENNAGATEAREA on an input pin, OpenROAD's antenna repair has no gate area to compare a
long wire with, and the plan's only antenna run is on the bank alone, with no block wiring on its
inputs.

Fixed for the slices: the LEF writer (entrysync/views/lef.py) writes ANTENNAMODEL OXIDE1 and
ANTENNAGATEAREA for each input pin and ANTENNADIFFAREA for each output pin, from the gate and
diffusion areas that the pin's net reaches through Cont in the GDS. tests/test_lef.py checks both
against a hand calculation on a drawn cell and catches the two swapped; tests/test_antenna.py
checks entrysync_inv_x1's figures against its schematic, (0.74 + 1.12) um × 0.13 um = 0.2418 um²
of gate on A. Still open: the same figures in the bank's LEF, and the kit's antenna deck
(run_drc.py --antenna_only) on the routed block as well as the bank. Pending:
``entrysync-own:review2:antenna_bank_and_block``.
