# dapsize review table

Each finding of *Design review of the dapsize plan* and its state here: the
test or run that covers it, or the step of the plan's order of work (*dapsize —
design plan*, Section 11) that will. Open items stand in `signoff/pending`.

| id | finding | state |
|---|---|---|
| DR-1 | tuned lock range from three VTUNE points | open: the lock bench with its tracking run (step 5) |
| DR-2 | injecting benches start at the predictor's 4 f0 | open: the free-running preamble of every injecting deck (steps 4, 5) |
| DR-3 | a dead or unlocked circuit reads as locked | open: proof of lock in the free, quad and lock benches (steps 4, 5) |
| DR-4 | lock edges from slow ramps | open: static edge runs and the slip-test comparison (step 5) |
| DR-5 | spiral model terminals, cox=0, pex rule | in part: the schematic `ilfd_core` instantiates `inductor2` with the kit's terminals p, m, sub (test `test_ilfd_core_holds_only_kit_devices`); the model with `cox`, the spiral cell through `signoff run --only pex` and the capacitance comparison come with step 2 |
| DR-6 | no target builds the extraction; fault builds re-size | in part: `make netlist`, `make gds`, `make test`; `make test` depends on `build/netlist` and `gds`, never on sizing (the Makefile), and renders into `build/netlist/` without rewriting a committed file; the committed netlists are held equal to the rendered ones by signoff's `[[rebuilt]]` entries; `make extract` comes with step 2, fault builds with step 8 |
| DR-7 | the free bench voids itself when start-up fails | open: the free bench (step 4) |
| DR-8 | spiral coupling breaks the 2 deg row | open: the coupling sum (step 2), the diagonal floorplan (step 7) |
| DR-9 | spirals stay typical at ss and ff | in part: `models/spiral.lib` reads `spiral_rsh` and `spiral_cscale`, which only the locked corners set (see *First hand sizing*); the corner tests come with step 2 |
| DR-10 | bench totals do not fit CI | measured: the extracted and schematic cost per simulated ns of `qvco_core` with its tank, in *Simulation budget* (`docs/budget.md`) |
| DR-11 | the phase-noise bench cannot finish | open: the pn bench (step 8) |
| DR-12 | issues too large | the order of work in nine steps; this is step 1 |
