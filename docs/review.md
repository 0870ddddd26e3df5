# Design review findings and what answers them

The design review of the plan (entrysync: design review of the plan) accepted fifteen findings.
Each needs a test or a run in this project that shows its fix holds. This table names that test
or run, or the pending row (signoff/pending) that waits for the part it concerns.

| ID | finding | answered by | state |
|---|---|---|---|
| DR-01 | bisection bench watches Q of multi-stage cells | entrysync-own:bench:meta | waits for the bench |
| DR-02 | physical-only cells cannot pass the empty-schematic guards | tests/test_cdl.py (a physical-only cell builds; one with a device, or with ports other than VDD and VSS, fails; a cell with logic and no device fails); `signoff run`: lvs of entrysync_tap, "0 devices and 2 ports match" | answered |
| DR-03 | [[rebuilt]] compared each committed view with itself | Makefile: `make` writes build/ only, `make views` copies; signoff/entrysync.toml pairs lef/*.lef with build/lef/*.lef and cells/*/*.cdl with build/cdl/*.cdl; `signoff run`: rebuilt, 4 items | answered for CDL and LEF; Liberty and Verilog wait for entrysync-own:view:liberty and entrysync-own:view:verilog |
| DR-04 | bank macro gets no supply in the block; instances can be removed | entrysync-own:block:cdc_demo, entrysync-own:bank:entrysync_sync2r_bank8 | waits for the bank and block |
| DR-05 | kit flop's port order breaks the shared bench | entrysync-own:bench:kit_wrapper | waits for the bench |
| DR-06 | clear loses to D while the master is transparent | entrysync-own:cell:entrysync_dffr_x1, entrysync-own:bench:reset_safety | waits for the flop |
| DR-07 | bisection resolution equals the nearest sample; count over budget | entrysync-own:bench:meta | waits for the bench |
| DR-08 | rule_dropped could short two nets and pass DRC | the [[fault]] rule_dropped (tests/faults/rule_dropped.patch) leaves Cnt.c out of the model: a rule of the kit's table deck whose breach removes Activ and so joins no nets, and which binds at every diffusion end; `signoff run`: faults, "caught by drc:entrysync_inv_x1/Cnt.c" | answered |
| DR-09 | f_max charged the master's τ to the whole period | entrysync-own:bench:meta | waits for the bench |
| DR-10 | CI over 60 minutes on 2 cores | docs/budget.md: `make bench-ci` under taskset -c 0,1 | answered so far: the stages built (generator, `signoff run`) are measured; characterisation, benches and block wait |
| DR-11 | characterisation count does not fit | entrysync-own:view:liberty, entrysync-own:budget:characterisation | waits for the characteriser |
| DR-12 | solver limits unpaid for in time and paid several times | each cell's layout.toml states its conflict limits; the fault's build remakes one cell (`make gds CELL=entrysync_inv_x1`); the determinism test runs on entrysync_inv_x1 only (tests/test_layout.py); docs/budget.md gives the generator's CPU time | answered for the cells built; entrysync_dffr_x1 joins the determinism test when it lands |
| DR-13 | bank listed as a cell with no Liberty or Verilog | entrysync-own:bank:entrysync_sync2r_bank8 | waits for the bank |
| DR-14 | a simulation window clipped the slow corner's samples | entrysync-own:bench:meta | waits for the bench |
| DR-15 | the kit's LVS exits 0 on a mismatch and lacks --disable_tap_extraction | docs/template.md, "The kit's KLayout LVS deck": the kit's exact behaviour, run on entrysync_inv_x1 (exit 0 on "Netlists don't match"; exit 2 on the unknown flag; ties left out by default); the reader of the .lvsdb waits for entrysync-own:klvs | half answered: the quirk is written down; klvs.py waits |
