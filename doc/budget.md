# Simulation budget

This document gives the cost of one simulated nanosecond of `qvco_core` with
its tank, on the schematic and on signoff's extraction, as *dapsize — design
plan*, Section 10 asks (design review finding DR-10). The plan writes its
bench budget in extracted nanoseconds, and this cost turns it into time.

## 1. Summary

The schematic costs 0.24 to 0.33 s per simulated ns. Signoff's extraction of
the core as first drawn cost 4.5 to 5.3 s per ns with wiring capacitance
alone and 5.0 s per ns with wire resistance as well, and with wire resistance
it did not oscillate. The core as redrawn for its RF paths (*RF paths of the
drawn core*) oscillates on signoff's rc extraction, at 10.400 GHz and 0.114 V
against the schematic's 11.863 GHz and 0.275 V, and costs 11.0 s per ns, or
3.7 s per ns with every resistance shorted (run D). All extractions are above
the 1.35 s per ns that the bench budget allows.

The free and quad benches simulate 2,310 ns of the schematic in each
`signoff run`. Their spec check takes 102 s on this machine and 355 s on two
of its cores, and the whole `.ci/run` on two cores 12 min 5 s (Section 6).

With its varactors in the kit's RF form the schematic costs 1.46 times the
quasi-static time (Section 7). The plan's CI benches would then need about
8,180 core-seconds against 5,400, and the present free and quad benches
about 520 s of the spec check on two cores.

## 2. Method

`make budget` runs `signoff extract signoff/ilfd.toml qvco_core`, which
extracts `build/gds/qvco_core.gds` flat with Magic into
`build/extracted/qvco_core.spice`. It then runs two decks rendered from the
sizing files, one after the other, each as one ngspice process with one
thread, in `build/budget/`:

- `benches/budget_schematic.sp` holds qvco_core from `cells/qvco_core/qvco_core.spice`;
- `benches/budget_extracted.sp` holds qvco_core from `build/extracted/qvco_core.spice`.

From run D on, a third deck, `benches/budget_shorted.sp`, holds qvco_core
from `build/extracted/qvco_core.c.spice`, the rc extraction with every
resistance shorted (`python -m dapsize.rfpath --shorted`), so that each net
is one node with its wiring capacitance. Everything else in the decks is the
same:

- the four tank spirals (`inductor2` of `models/spiral.lib`, cox=1) and the
  four `cap_cmim` of `cells/ilfd_core/sizing.json`;
- 20 fF next-stage loads, VTUNE 0.6 V, IBIAS 100 uA, tt;
- a kick of 0.1 V between IP and IM at the start;
- `tran 1p 30n 0 1p`, that is a 1 ps maximum step.

Each deck prints ngspice's own `Transient analysis time`, and the Makefile
prints the wall time of the ngspice process. The swing is the peak of the
differential output over 25 to 30 ns, and f0 is taken over 100 cycles.

Signoff extracts wiring capacitance alone unless a cell sets
`parasitics = "rc"`. With `"rc"` it also extracts the resistance of the wires
and vias, and each net falls into pieces named NET__*. `qvco_core` sets
`"rc"` from commit 34478b5 on, and `signoff run` passes its pex check with
1432 resistors and 206.4 fF of wiring (the same 206.4 fF as without
resistance).

## 3. Results

The runs are listed in the table below. Each ran on an 8-core machine with
no other simulation running. Runs B and C used the same drawn layout, since
commit 8186186 changed only comments in the generator, and its GDS differs
from that of commit 696850a in no shape (a layer-by-layer XOR in KLayout).

| run | commit | view | parasitics | device lines | transient s | wall s | s per ns | f0 GHz | swing I / Q V |
|---|---|---|---|---|---|---|---|---|---|
| A | a6362b0 | schematic | | 20 | 9.63 | 9.81 | 0.33 | 11.933 | 0.285 / 0.285 |
| A | a6362b0 | extracted | c | 331 | 157.7 | 158.6 | 5.3 | 11.003 | 0.214 / 0.213 |
| B | 696850a | schematic | | 20 | 7.91 | 8.17 | 0.26 | 11.933 | 0.285 / 0.285 |
| B | 696850a | extracted | c | 331 | 134.7 | 135.4 | 4.5 | 11.003 | 0.214 / 0.213 |
| C | 34478b5 | schematic | | 20 | 7.31 | 7.48 | 0.24 | 11.933 | 0.285 / 0.285 |
| C | 34478b5 | extracted | rc | 331 | 150.5 | 151.5 | 5.0 | none | -0.0009 / -0.0012 |
| D | 36601d3 | schematic | | 20 | 8.99 | 9.22 | 0.31 | 11.863 | 0.275 / 0.275 |
| D | 36601d3 | extracted | rc | 331 | 329.3 | 330.6 | 11.0 | 10.400 | 0.114 / 0.114 |
| D | 36601d3 | capacitance-only | rc, shorted | 331 | 108.6 | 110.4 | 3.7 | 10.412 | 0.154 / 0.155 |

Note that the cost moves by about 30 % with the load of the machine. Three
earlier runs of the run A decks while other work shared the machine gave 7.0
to 7.9 s for the schematic and 124 to 129 s for the extraction, so run A is
the slow end. Run B is `make budget` in a clean clone of commit 696850a (an
earlier run of it beside two other ngspice runs gave 130.0 s for the
extraction), and run C is `make budget` at commit 34478b5.

With wiring capacitance alone, the extracted core runs 7.8 % lower in f0 and
with 25 % less swing than the schematic. The wiring adds 46.4 to 48.4 fF at
each output (the totals printed by
`python -m dapsize.layout.iq_coupling build/extracted/qvco_core.spice`, the
same with and without resistance).

With wire resistance (run C), the kick decays within 5 ns and the outputs
settle about 1 mV apart, so the swing reads as a small negative number and no
f0 is measured. The core does not start at tt and VTUNE 0.6 V, where the
first hand sizing has its largest start-up margin (1.42, run A of *First hand
sizing*). The port pads of the generator reach the core through stacks of
single via cuts (one TopVia1 and one Via4 under each TopMetal1 pad). How much
of the loss those stacks carry, and how much the drain and gate paths carry,
was later separated by `python -m dapsize.rfpath`. The output ports reached
their terminals through 30 to 124 ohm, an equivalent parallel loss of 63 to 82
ohm per output against the tank's 189 to 232 ohm (*RF paths of the drawn
core*, Section 4).

Run D is `make budget` on the core as redrawn for its RF paths, at commit
36601d3, on an 8-core machine with no other simulation running. On the rc
extraction the core starts, and its swing settles by 25 ns at 0.114 V, 26 %
below the capacitance-only extraction's 0.154 V. The repair aimed at 10 %, and
the shortfall stands in the `ilfd:spec:startup_swing` open item. The redrawn core
carries 91.8 to 96.9 fF of wiring at each output and 19.1 fF between the two
outputs of a VCO, against 46.4 to 48.4 and 5.6 fF as first drawn, so its
capacitance-only f0 is 10.412 GHz against the first drawing's 10.957 GHz (*RF
paths of the drawn core*, Section 6).

The extraction costs about 16 to 21 times the schematic. Magic writes each
finger as a device of its own, 331 device lines against 20. *Design review
of the dapsize plan*, DR-10, saw 4.4 times from splitting fingers alone on
its rough core, so the fingers are the likely bulk of the cost, but that
share was not measured apart here. The 1432 resistors of the first drawing
added about 12 % to the cost of the capacitance-only extraction (run C against
run B), about the spread that the machine's load alone gives. The via arrays
of the redrawn core add shapes, not devices (331 device lines as before), but
Magic splits each array group and strap into nodes of its own, so the rc
extraction holds 3261 resistors, and it costs 3.0 times its own
capacitance-only form (run D). The capacitance-only form of run D costs 3.7 s
per ns against run B's 4.5 s, within the spread of the machine's load.

## 4. Bench budget

*dapsize — design plan*, Section 10, sets the CI budget at 60 min for a whole
`.ci/run`, with a design target of 45 min on a 2-core machine. Its CI
benches add to about 4,150 extracted ns, and it allows them at most 1.35 s
per extracted ns.

The table below gives the time of those 4,150 ns at the measured costs.

| cost per ns | one core | two cores |
|---|---|---|
| 11.0 s (signoff's rc extraction of the redrawn core, run D) | 12.7 h | 6.3 h |
| 5.0 s (signoff's extraction with wire resistance, run C) | 5.8 h | 2.9 h |
| 4.5 s (signoff's extraction, capacitance only, run B) | 5.2 h | 2.6 h |
| 1.35 s (the plan's limit) | 93 min | 47 min |
| 0.24 s (the schematic, run C) | 17 min | 8 min |

Signoff's extraction does not fit, by a factor of 3.3 to 3.7 as first drawn
and of 8.1 with the resistance of the redrawn core. The project's own
extraction (`make extract`, *dapsize — design plan*, Sections 5.4 and 10)
merges parallel fingers into one device with `ng` where LVS allows. It must
bring the cost below 1.35 s per ns, and its cost is measured again when it
lands. Until then this stays open in the `scope:layout:extraction` row.

Signoff's extraction written as drawn (`python -m dapsize.asdrawn`, each
finger as its device's share) shows what merging gives (*RF paths of the
drawn core*, Section 8.3, runs W and W2, on a shared machine). The
capacitance-only form, where every device becomes one instance, costs
0.24 s per ns, as the schematic does. The rc form keeps a line for each of
285 finger node sets and its 3261 resistors, and costs 9.7 to 11.1 s per ns,
0.61 to 0.63 times signoff's per-finger rc form measured beside it. Merging
the fingers alone therefore does not bring an rc extraction within the
budget. Its resistor network must be reduced as well.
Where the benches do not fit, the bench design changes (shorter windows,
fewer points), never the limits. Section 7 recounts the budget with
RF-form varactors.

## 5. Speed of `make gds`

`make gds` draws `build/gds/qvco_core.gds` in 18.1 s from a build folder
without the PCell cache and in 4.4 s with it, against the one minute that
the first layout step allows (run A). KLayout measures the kit's PCells
once, into `build/layout_work/pcell_geometry.json`. The figure is the
generator's own, printed by `make gds`.

## 6. Free and quad benches

The free and quad benches (*Free and quad benches*) run on the schematic of
`ilfd_core`, since it has no layout yet. Their simulated time is listed in
the next table.

| bench | runs | ns per run | ns in all |
|---|---|---|---|
| free | tt, ff, ss | 165 (one 75 ns ramp, three 30 ns starts) | 495 |
| quad | tt, ff, ss | 55 (a 15 ns preamble, 40 ns injected) | 165 |
| quad, Monte Carlo | 30 samples at tt | 55 | 1,650 |
| all | | | 2,310 |

`signoff run signoff/ilfd.toml` at commit 3a15756 on this 8-core machine
took 103 s in all, 102 s of it in the spec check, with 714 s of user time.
Its ngspice runs took 169 s for the free bench (0.34 s per ns) and 552 s
for the 33 quad runs (0.30 s per ns), each run read from the times of its
files in `build/signoff/ilfd/spec/`, eight runs at a time. The measurement
(`dapsize.measure`) took 0.2 to 0.8 s a run. The speed target of the free
and quad benches, 10 minutes of one `signoff run` on this machine, is met.

`.ci/run` on a clean clone of commit 3a15756, with an empty HOME and
`taskset -c 0,1` to stand for a 2-core machine, ended in 12 min 5 s
(exit 0). Its parts are listed in the next table.

| part | seconds |
|---|---|
| pytest | 234 |
| signoff run, spec check (the free and quad benches) | 355 |
| the rest: set-up, `make` targets with the gm/ID sweep (92.5 s), and signoff's drc, lvs and pex (printed as 59, 60 and 52 s) | 136 |

This is within the specification's 60 minutes and the plan's design target
of 45 minutes on 2 cores. The plan's bench budget (*dapsize — design plan*,
Section 10) gives these benches 1,650 extracted ns (free 3 x 100, quad
3 x 50, Monte Carlo 30 x 40). On the schematic they take 2,310 ns at about
0.3 s per ns. On an extraction at the plan's 1.35 s per ns, 2,310 ns would
cost 3,120 core-seconds against 2,230 for the plan's 1,650 ns, so the
starts, the preamble and the injected run must be cut when the benches move
to the extracted `ilfd_core` (step 9).

## 7. Varactors in the RF form

### 7.1 Cost

The budget deck was run with its four varactors in the quasi-static form and
in the kit's RF form (rfmode=1, *dapsize — design plan*, Section 3, Device
models, rules 3 and 4), with every other device quasi-static (run E, at
commit 0a76045). The quasi-static runs are `benches/budget_schematic.sp` as committed.
The RF-form runs are its copy `build/review/rf_varactors/budget_rf_v06.sp`,
written by `benches/review/rf_varactors.py`, which holds qvco_core rendered
with the varactor drawn as the kit's RF cell, rfmode=1 on XMV1 to XMV4 and
no other change. Each run is one ngspice
process with one thread in its own folder, prepared as `make budget`
prepares `build/budget/`:

```
.venv/bin/python benches/review/rf_varactors.py
cd build/review/budget_rf_1 && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b ../../../build/review/rf_varactors/budget_rf_v06.sp
cd build/review/budget_qs_1 && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b ../../../benches/budget_schematic.sp
```

The two forms ran three times each, one run at a time and in turn, while
other work held the 8-core machine at a load average of 2.4 to 3.8. The
medians are listed in the next table.

| varactor model | transient s (three runs) | median transient s | median wall s | s per ns | f0 GHz | swing I / Q V |
|---|---|---|---|---|---|---|
| quasi-static | 7.49, 7.04, 7.28 | 7.28 | 7.51 | 0.243 | 11.863 | 0.275 / 0.275 |
| RF form | 10.63, 13.42, 10.21 | 10.63 | 10.85 | 0.354 | 12.478 | 0.246 / 0.246 |

The RF form costs 1.46 times the quasi-static transient time (1.44 times
the wall time). *dapsize — design plan*, Section 10, gives 8.6 s and 15.5 to
17.5 s for the same deck, 1.8 to 2.0 times, with RF-form devices. That ratio
is not reproduced with the varactors alone in the RF form. The plan does not
state which devices its run held in the RF form.

The free bench at tt (*First hand sizing*, Section 11, runs `free_qs_tt` and
`free_rf_tt`, 165 ns each) was also run three times in each form in the same
way. Its median wall times are 42.3 s quasi-static and 57.7 s with RF-form
varactors, 0.256 and 0.350 s per ns, a ratio of 1.37.

The deck was also run at both VTUNE ends in each form, once, from the
copies `budget_qs_v0.sp`, `budget_qs_v12.sp`, `budget_rf_v0.sp` and
`budget_rf_v12.sp` of the same script. The f0 and the peak differential
swing over 25 to 30 ns are listed in the next table, with the figures of
*dapsize — design plan*, Section 3, Device models, rule 4.

| VTUNE | quasi-static f0 GHz, swing I / Q V | RF form f0 GHz, swing I / Q V | plan, RF form |
|---|---|---|---|
| 0 | 10.821, 0.200 / 0.200 | 12.537, 0.248 / 0.248 | 12.54 GHz, 0.248 V |
| 0.6 V | 11.863, 0.275 / 0.275 | 12.478, 0.246 / 0.246 | |
| 1.2 V | 12.112, 0.301 / 0.301 | 12.416, 0.244 / 0.243 | 12.42 GHz, 0.244 V |

The plan's f0 and swing with RF-form varactors are reproduced to the digits
it gives.

### 7.2 Bench budget with RF-form varactors

The recount below applies if the varactors are drawn as the kit's RF cell,
so that every bench simulates them in the RF form (rule 3). It takes the
budget deck's ratio of 1.46 for every bench, also on an extraction, where
it was not measured.

The plan's CI benches add to about 4,150 extracted ns. At the 1.35 s per ns
that the plan allows, they cost 5,600 core-seconds, already above the
5,400 core-seconds that the 45-minute design target leaves the benches on
2 cores. With RF-form varactors the same extraction costs 1.97 s per ns, and
the 4,150 ns cost 8,180 core-seconds, 51 % above the 5,400. The budget does
not fit. The 5,400 core-seconds hold 2,740 ns at 1.97 s per ns, so the short
forms would have to drop about 1,410 ns. The pn record of 1,000 ns is one
period of the 1 MHz offset at which phase_noise is taken, and the 30 Monte
Carlo samples are set by the specification. The 1,410 ns must therefore
come from the windows and points of the free, quad, Monte Carlo, lock and
fault short forms, 45 % of their 3,150 ns. The other way to fit is an own
extraction that reaches 1.35 s per ns with the varactors in the RF form, that
is 0.92 s per ns in the quasi-static form.

The present free and quad benches simulate 2,310 ns of the schematic
(Section 6). At 1.46 times, their 714 core-seconds of ngspice time become
about 1,040, and their 355 s in the spec check on 2 cores about 520 s. The
whole `.ci/run` on 2 cores would take about 14 min 50 s against 12 min 5 s,
within the plan's 45-minute target. On an extraction at 1.97 s per ns, the
2,310 ns would cost 4,550 core-seconds and the plan's 1,650 ns for these
benches 3,250, against 5,400 core-seconds for all benches.
