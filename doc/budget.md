# Simulation budget

The cost of a simulated nanosecond of `qvco_core` with its tank, on signoff's
extraction and on the schematic, as *dapsize — design plan*, Section 10 asks
(design review finding DR-10). The bench budget of the plan is written in
extracted nanoseconds; this page turns it into hours.

## The measurement

    make budget

`make budget` runs `signoff extract signoff/ilfd.toml qvco_core` (the flat
extraction of `build/gds/qvco_core.gds` by Magic, with its wiring
capacitance, written to `build/extracted/qvco_core.spice`), then the two decks
rendered from the sizing files, one after the other, each one ngspice process
with one thread, in `build/budget/`:

- `benches/budget_schematic.sp`: qvco_core from `cells/qvco_core/qvco_core.spice`;
- `benches/budget_extracted.sp`: qvco_core from `build/extracted/qvco_core.spice`.

Everything else in the two decks is the same: the four tank spirals
(`inductor2` of `models/spiral.lib`, cox=1) and four `cap_cmim` of
`cells/ilfd_core/sizing.json`, 20 fF next-stage loads, VTUNE 0.6 V, IBIAS
100 uA, tt, a small kick on VCO-I, and `tran 1p 30n 0 1p` (1 ps maximum
step). Each deck prints ngspice's own `Transient analysis time`; the Makefile
also prints the wall time of the ngspice process. The two timers agree within
2 %.

## Figures

Run at commit a6362b0 (the layout with the coupling devices at the axis), on
this 8-core machine with no other simulation running:

| view | devices | transient s (ngspice) | wall s | s per simulated ns | f0 GHz | swing I / Q V |
|---|---|---|---|---|---|---|
| schematic | 20 device lines (fingers as ng) | 9.63 | 9.81 | 0.33 | 11.933 | 0.285 / 0.285 |
| extracted | 331 device lines (one per finger), 38 capacitors | 157.7 | 158.6 | 5.3 | 11.003 | 0.214 / 0.213 |

Three earlier runs of the same decks while other work shared the machine gave
7.0 to 7.9 s for the schematic and 124 to 129 s for the extraction: the figure
moves by about 30 % with the machine's load, so the table's run is the slow
end. The extraction costs about 16 times the schematic here. Magic writes each
finger as a device of its own (331 device lines against 20); *Design review of
the dapsize plan*, DR-10, saw 4.4 times from splitting fingers alone on its
rough core, so the fingers are the likely bulk of the cost, but that share was
not measured apart here.

The schematic's figures agree with run F of *First hand sizing* (11.931 GHz
and 0.284 V at tt, VTUNE 0.6 V), a second deck with its own measures. The
extracted core runs 7.8 % lower in f0 and with 25 % less swing than the
schematic: the wiring adds about 47 fF at each output (46.4 to 48.4 fF per output, the totals printed by
`python -m dapsize.layout.iq_coupling build/extracted/qvco_core.spice` on the same
extraction).

## What it means for the bench budget

The plan's benches add to about 8,000 extracted ns over all corners (Section 10).

| cost per ns | one core | two cores |
|---|---|---|
| 5.3 s (signoff's extraction, fingers apart) | 11.8 h | 5.9 h |
| 0.33 s (the schematic's) | 44 min | 22 min |

The design target is 90 min on 2 cores, so the benches can afford at most
1.35 s per extracted ns. Signoff's extraction as it stands does not fit, by a
factor of 4. The plan's own extraction (`make extract`, Sections 5 and 10)
merges parallel fingers into one device with `ng` where LVS allows; it must
bring the cost below 1.35 s/ns, and its cost is measured again when it lands.
Until then this stays open in the `scope:layout:extraction` row. Where it does
not fit, the bench design changes (shorter windows, fewer points), never the
limits.

## Speed of `make gds`

`make gds` draws `build/gds/qvco_core.gds` in 18.1 s from a build folder
without the PCell cache (KLayout measures the kit's PCells once, into
`build/layout_work/pcell_geometry.json`) and in 4.4 s with it (the generator's
own figure, printed by `make gds`, on this machine), against the one minute the
first layout step allows.
