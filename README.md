# dapsize

dapsize sizes, draws and proves injection-locked frequency dividers and their
tuning support on the IHP SG13G2 open kit (1.2 V CMOS). Its objective is the
least core area that meets the specification (`signoff/ilfd.limits.toml`) at
every corner and in Monte Carlo, clean in DRC and LVS, and still working after
extraction. The reference block is the direct divide-by-4 ILFD with quadrature
outputs of *A Q-band Direct Divide-by-4 Injection-Locked Frequency Divider with
Quadrature Outputs* (Sections II and III): two LC VCOs coupled in quadrature,
their sources joined at node A, the tail M9, the L5/C1 input match into node A,
and PMOS varactors.

## The two commands

    make        # the main job: renders the netlists, draws the GDS, sweeps the gm/ID and varactor tables,
                # prints the sizing table and the predicted figures
    make test   # the tests: pytest, then `signoff run signoff/ilfd.toml`

Both set up everything they need on a fresh machine: `make` creates `.venv`
and installs the package (`pyproject.toml`) into it. A later step adds the
optimizer to `make`. `make test` never re-sizes: it uses the committed sizing
files.

Other targets: `make netlist` (re-render `cells/*/NAME.spice` and the budget
decks after a sizing change), `make gds` (`build/gds/qvco_core.gds` and
`build/gds/tank_spiral.gds`), `make extract` (the project's own extraction of
`tank_spiral`, with the spiral as its model), `make gmid` (the gm/ID tables
in `build/gmid/`, under two minutes), `make varactor` (C, G and Q at 11.25 GHz
of the tank varactor against VTUNE, per corner, form and MOS model, L and
finger width, in `build/varactor/`, about 25 s; see *Varactor tables*),
`make predict` (the predicted figures of the committed sizing at each corner),
`make plots` (`doc/gmid.png` and `doc/spiral.png`), `make table`, and
`make budget` (the cost per simulated ns and the f0 and swing of the
schematic and of signoff's rc and capacitance-only extractions, each per
finger and written as drawn, about fifteen minutes; see *Simulation budget*
and *RF paths of the drawn core*, Section 8).

`python -m dapsize.asdrawn` writes signoff's extraction of `qvco_core` with
each finger as its drawn device's share (the device's w and ng, m = 1/ng),
which the kit's MOS model reads as one ng-th of the device; `make
build/extracted/qvco_core.drawn.spice` runs it. `python -m dapsize.rfpath`
reads that netlist and prints the resistance from each output port to each
device terminal and each output's equivalent parallel loss against the
tank's Rp (see *RF paths of the drawn core*).

`dapsize predict` prints f0 over VTUNE, KVCO, power, swing, the start-up
margin of both quadrature modes, the lock edges and ranges, and the
phase-error budget of a sizing at each corner, or JSON with `--json` (see
*Predictor*). The varactor is taken under the worse of the kit's two MOS
models (quasi-static and RF form) unless `--varactor-model` names one.

Every cell netlist writes one instance per drawn device with its finger
count ng, as the kit's MOS model needs, and the tests hold the rendered
netlist against the devices read from the drawn GDS. A sizing group with a
key that would split a device (`m`) or a finger off the 5 nm grid is
refused. `"drawn_as": "rfpmos"` in the varactor group names the kit's RF
cell, which the netlist writes with `rfmode=1`; the layout generator draws
only the plain `pmos`.

The free and quad testbenches (`benches/free.sp`, `benches/quad.sp`) run in
every `signoff run` at tt, ff and ss, and `python -m dapsize.measure` turns
their records into figures. One bench runs alone with
`signoff sim signoff/ilfd.toml free --corner tt` (see *Free and quad
benches*).

`dapsize spiral --w 4 --d 45 --nr 2` prints L, R, Q, Rp and self-resonance of
a kit spiral at each corner (see *Spiral model, coupling and the tank
spiral*).

## What must be on the machine

- ngspice (45 or later), KLayout (0.30), Magic (8.3) and netgen (1.5) on PATH;
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT must be set);
- Python 3.11 with venv, GNU make (and bc for `make budget`);
- `signoff`, the sign-off command, which this project needs and does not
  ship. Only a last line `SIGNOFF PASS` from `signoff run signoff/ilfd.toml`
  is signed off; `SIGNOFF OPEN` means that everything that failed is an open
  item of `signoff/pending`, printed by CI.

## Layout of the repository

    cells/NAME/       sizing.json and the rendered schematic NAME.spice of each cell
    dapsize/          the package: sizing files, netlists (Jinja2), layout generator,
                      spiral model and coupling, gm/ID and varactor tables, own
                      extraction, the extraction written as drawn, the predictor
                      (start-up, lock range, quadrature), the bench measurements
    dapsize/templates Jinja2 sources of the cell netlists
    tech/sg13g2/      laygo2 grids and templates of the kit's devices
    models/           spiral.lib, the SPICE model of the kit's spirals inductor2 and inductor3
    benches/          ngspice decks: the free and quad testbenches, the budget decks,
                      and the sizing and review runs
    signoff/          ilfd.toml (configuration), ilfd.limits.toml (the locked
                      specification), pending (the open items)
    tests/            pytest
    doc/              First hand sizing, Simulation budget, Spiral model, coupling and
                      the tank spiral, gm/ID tables, Varactor tables, Predictor, Free
                      and quad benches, RF paths of the drawn core, the review table

The plan of the project is *dapsize — design plan*; its design review is
*Design review of the dapsize plan*. The state of each review finding, with
the test or run that covers it, is in *Review table of dapsize*.
