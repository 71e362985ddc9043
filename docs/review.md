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
| DR-8 | spiral coupling breaks the 2 deg row | open: the coupling sum (step 2), the diagonal floorplan (step 7). In the core's own wiring the same kind of I-Q coupling is held small: signoff's extraction of `qvco_core` gives a differential I-Q capacitance of 0.086 fF (from 26.5 fF in the first drawn version, commit 7827cb4), by `signoff extract signoff/ilfd.toml qvco_core` and `python -m dapsize.layout.iq_coupling build/extracted/qvco_core.spice` on the layout of this step |
| DR-9 | spirals stay typical at ss and ff | in part: `models/spiral.lib` reads `spiral_rsh` and `spiral_cscale` with no default, so a deck without them stops (run N of *First hand sizing*); its R at 11.25 GHz is 3.24 / 3.88 / 4.49 ohm at ff / tt / ss (run S); the pytest corner tests come with step 2 |
| DR-10 | bench totals do not fit CI | measured by `make budget` (*Simulation budget*): 5.3 s per simulated ns on signoff's extraction of `qvco_core` with its tank, 0.33 s on the schematic; the 8,000 ns of benches fit 90 min on 2 cores only below 1.35 s/ns, so the own extraction with merged fingers (steps 2, 7) must bring it down; open in the `scope:layout:extraction` row |
| DR-11 | the phase-noise bench cannot finish | open: the pn bench (step 8) |
| DR-12 | issues too large | the order of work in nine steps; this is step 1 |

## Second review of the plan

Five cases found by reading the plan and the specification (a second review,
filed as an issue). Each was run where a short schematic run of one block
could show it; the decks are under `benches/review/`, run from
`build/review/run` (holding the kit's `.spiceinit`, PDK=ihp-sg13g2) as
`ngspice -b ../../../benches/review/DECK.spice`, on the first hand sizing.
`ilfd_core_study.cir` there is a bench-only copy of the rendered ilfd_core
with three study settings (route L, the spirals' cox, plain capacitors); at
its defaults it gives the same f0 as ilfd_core (`copy_check_f0_pct = 0` in
`route_l_tt`).

| id | case | run and result | state |
|---|---|---|---|
| SR-1 | lead and route inductance is missing from the extracted netlist | `route_l_tt`: 31 pH of route (the first sizing's assumption; the PCell leads are in the spiral model) moves f0 at tt, VTUNE 0.6 V from 11.931 to 11.508 GHz, -3.55 % (formula: -3.80 %) | holds; not built yet: the rule stands in the `scope:layout:extraction` row (self and mutual inductance of leads, routes, VDD returns and the RFIN to node A line in the extracted netlist) |
| SR-2 | a second quadrature mode can ship | `quad_start_tt`, `quad_start_ff`: started in each sequence by phased kicks (72 fC), 60 ns; from the Q-leading start the core settles to the designed Q-lagging sequence within 5 to 10 ns at tt (VTUNE 0 and 1.2 V) and ff (VTUNE 0), with the same f0 and swing; at ff, VTUNE 1.2 V neither start reaches quadrature (phase 347 and 192 deg), the loss of quadrature that *First hand sizing* reports | a second stable mode was not seen; the rule (start from both sequences at each corner and both VTUNE ends) stands in the `scope:proof:corners` row for the free bench, and the loss at ff in the `phase_error_centre` and `scope:model:quadrature` rows |
| SR-3 | lock edges are extrapolated | nothing to run: the lock bench is not built | not built yet: the rule (an edge is the outermost proven-locked static run; that run counts in phase error and imbalance) stands in the lock-edge, range, phase-error and imbalance rows |
| SR-4 | cox=0 drops the spiral's capacitance corner and substrate loss | `cox_plain_tt`, `cox_plain_ss`: cox=0 with the model's own oxide C (2.9 fF per end at tt, 3.6 fF at ss) straight to VSS against cox=1: f0 -0.13 % (tt) and -0.11 % (ss), swing +0.1 and +0.4 mV; the model's substrate branch is about 73 kohm in parallel at 11 GHz, far from the case's 600 ohm | not shown with the present model; Magic's capacitance of a drawn spiral, which may be much larger than the model's, comes with step 2, so the rule (scale by `spiral_cscale`, return through the substrate network) stands in the `scope:layout:extraction` row |
| SR-5 | buffer_offset, imbalance and phase error are signed with only a maximum | nothing to run: the tune and quad benches are not built | not built yet: the rule (magnitudes taken after the signed error; df_mhz the worst of sinking and sourcing loads; a negative case just past each limit in the tests) stands in the buffer_offset, phase-error and imbalance rows |
