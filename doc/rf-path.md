# RF paths of the drawn core

This document describes how the layout generator draws the RF paths of
`qvco_core` for resistance, how `python -m dapsize.rfpath` measures them on
signoff's rc extraction, and the results on the first hand sizing. It follows
*dapsize — design plan*, Section 5.1 (the RF-path budget).

## 1. Summary

The first drawn core reached its devices through single via cuts, 30 to
124 ohm from each output to its terminals, and on signoff's rc extraction it
did not oscillate. The generator now draws each output as a TopMetal1 bus
with via arrays and wide straps to every terminal. The worst DC resistance
from an output port to a device terminal falls from 124 to 8.7 ohm, and the
layout's equivalent parallel loss at each output rises from 63 to 81 ohm to
2.1 to 3.6 kohm, at least 11.2 times the tank's Rp at tt (the budget asks
10; runs R0 and R1, Section 4).

On signoff's rc extraction the core now oscillates at tt and VTUNE 0.6 V, at
10.400 GHz with a peak differential swing of 0.114 V. In `ilfd_core`'s tank
and series match it does not oscillate at ss with VTUNE 0, 0.6 or 1.2 V, nor
at tt with VTUNE 0, and written as drawn (Section 8) it does not oscillate at
tt or at ss with VTUNE 0 (40 ns runs at commit bf0ec4c). At tt and VTUNE
0.6 V, signoff's extraction with every resistance shorted gives 10.412 GHz
and 0.154 V (*Simulation budget*, run D), so the rc swing is 26 % below the
capacitance-only one, not within the 10 % the repair aims at (Section 6).
The wiring capacitance per output rose from 52 to 111 fF in the differential
mode (runs R0 and R1), which lowers the capacitance-only f0 from 10.96 GHz
(step 0 of Section 6) to 10.41 GHz.

## 2. Layout

The left half is described. The right half is its mirror about node A's
axis, with IP and IM turned into QP and QM.

- **Buses.** IP runs on a TopMetal1 bus over the drain stacks of the NMOS row
  and on towards the varactors. IM runs on a TopMetal1 bus over the gate bars
  of the row, 1.64 um below IP's. The port label sits at the middle of each
  bus. The buses of the two VCOs stop 2 um short of the axis.
- **Cross-coupled pair.** M2 stands upside down (MX, its partner M4 R180).
  Its gates lie above the row among M1's drains, and its drains below the row
  among M1's gates. One Metal2 to Metal5 block joins M1's drains and M2's
  gates under IP's bus, and one joins M1's gates and M2's drains under IM's
  bus, so no strap of one output crosses the row past the other's.
- **Drain stacks.** Each drain stripe reaches its Metal2 bar through two Via1
  cuts. The bars of M5 (IP) and M6 (IM) carry stacks to Metal5, two TopVia1
  rows tall. IM reaches its bus from M6's drain stack through Metal5 straps
  across the row.
- **Gate bars.** Every gate bar holds two rows of poly contacts, one on every
  finger and as many between fingers as the contact space allows, and two
  rows of Via1 into a Metal2 strap along its length.
- **Varactors.** MV1's gate stack (IP) joins M5's drain stack where the two
  lie over each other. MV2's gate stack (IM) is reached from M6's drain stack
  by a Metal5 riser where MV2 lies over M6.
- **Crossing stack.** Each output reaches the coupling gates it drives on the
  other side through Metal4 drops of 1.2 um, Metal3 tracks of 0.74 um and
  Metal2 stubs of 0.64 um, several of each, with via arrays at every
  crossing. All four tracks run the full width, so a drop or stub of one VCO
  crosses both outputs of the other.
- **Node A.** The source strap lies at mid-finger, 1.1 um from the gate straps,
  with two Via1 rows on every source stripe, and runs on Metal2, Metal3 and
  Metal4 (Metal4 broken where IP's and QP's drops cross it).
- **Vias.** Every via between two straps is an array that fills their
  overlap, in groups of four cuts along a strap, with one cut left out between
  groups (Section 5). An array keeps to three rows where it has more than three
  columns, so the wider array space (V1.b1, Vn.b1) never applies.

The styles that set these widths are named in `tech/sg13g2/sg13g2.yaml`
(`rf_strap_width`, `bus_height_im`, `bus_extra_ip`, `crossing_*`,
`gate_contact_rows`, `source_strap_height`). `signoff run` passes drc and lvs
on the drawn core, and the layout tests hold the VCOs mirror-exact about node
A, also for a second sizing with four core fingers.

## 3. Measurement

`python -m dapsize.rfpath [NETLIST]` reads an rc extraction of the core. By
default it reads signoff's rc extraction written as drawn
(`build/extracted/qvco_core.drawn.spice`, made by `make
build/extracted/qvco_core.drawn.spice`, Section 8), and it reads signoff's
per-finger form (`build/extracted/qvco_core.spice`) as well. A share of a
drawn device counts as ng x m fingers of w x m in all. It finds each finger's role from its nets
(core, coupling, varactor), checks the fingers against the sizing and gives
the following figures:

- the DC resistance from each output port to each device terminal on its net,
  the other terminals floating, with the worst per terminal group
  (`--terminals` lists every terminal);
- each output's equivalent parallel loss Rp_eq = 1 / Re Y_in, from a nodal
  solve of the net's resistor network at each VTUNE's own predicted f0;
- the branch sum beside it, each terminal alone through its resistance into
  its capacitance, as a cross-check;
- the budget, Rp_eq at least 10 times the tank's Rp at tt at every output and
  VTUNE of 0, 0.6 and 1.2 V. The tank's Rp is 1 / Re Y of the spiral, the
  fixed `cap_cmim` through its series resistance and the varactor, without
  the devices or the load.

Each terminal node carries its finger's share of the device capacitance in
the differential mode at the tt bias of the predictor. A core device's far
terminal swings against its own, so the drain carries cdd + cdg and the gate
cgg + cgd. A coupling device's far terminal swings in quadrature, so the two
parts add in power. Every wiring capacitor from the net to another net is
taken as a capacitor to AC ground. The entry exits 1 when the budget fails and
2 on a missing or garbled netlist, naming the file, line and net.

`python -m dapsize.rfpath --shorted OUT` writes the extraction with every
resistance shorted (each net one node, its wiring capacitance kept), which
`make budget` simulates as the capacitance-only core, per finger and written
as drawn (Section 8).

## 4. Results

The table below gives the worst DC resistance from each output port to each
terminal group in ohm, before the repair (commit 7f956de) and after (commit
36601d3). Run R0 is `python -m dapsize.rfpath` on signoff's rc extraction of
the GDS of commit 7f956de, and run R1 the same on that of commit 36601d3.

| output | run | core drain | core gate | coupling drain | coupling gate | varactor gate |
|---|---|---|---|---|---|---|
| IP | R0 | 88.7 | 124.1 | 43.2 | 45.8 | 41.1 |
| IP | R1 | 8.2 | 0.6 | 8.3 | 4.2 | 1.1 |
| IM | R0 | 58.3 | 50.6 | 46.1 | 47.6 | 43.5 |
| IM | R1 | 8.2 | 0.5 | 8.7 | 4.2 | 1.5 |
| QP | R1 | 8.2 | 0.6 | 8.3 | 3.9 | 1.1 |
| QM | R1 | 8.2 | 0.5 | 8.7 | 5.0 | 1.5 |

A drain's figure is the worst single finger, the others floating, so it
holds the finger's own Metal1 stripe and contacts. The gate of a device is one
node in the extraction.

The loss against the tank's Rp follows in the next table, in ohm, for run R1
(run R0 in brackets). The tank's Rp is 188.7, 223.8 and 232.0 ohm at VTUNE 0,
0.6 and 1.2 V (f0 10.761, 11.748 and 11.966 GHz).

| VTUNE | IP | IM | QP | QM | least ratio |
|---|---|---|---|---|---|
| 0 V | 2282 (67) | 2452 (63) | 2122 (68) | 2330 (65) | 11.25, QP |
| 0.6 V | 3001 (78) | 3490 (74) | 2797 (79) | 3203 (76) | 12.50, QP |
| 1.2 V | 3113 (81) | 3637 (76) | 2911 (82) | 3315 (78) | 12.55, QP |

Runs R0 and R1 took the varactor's C and loss from the kit's quasi-static
model. `python -m dapsize.rfpath` now takes the varactor under the worse of
the kit's two MOS models, as the predictor does (*Predictor*, Section 2.7).
For the first sizing that is the RF form, whose varactor keeps about 30 fF
at a Q of 2 to 3: f0 rises to 12.30 to 12.42 GHz, the tank's Rp falls to
203 to 204 ohm, and the least ratio on the drawing of R1 is 14.67 (QP,
VTUNE 1.2 V, run R3, `python -m dapsize.rfpath` at commit 7f4f438). `--varactor-model qs` gives the figures of
the tables above, and the tests hold the budget under both models.

Repeated extractions of one GDS are not identical. In seven runs of `signoff
extract signoff/ilfd.toml qvco_core` on the same drawing, each with 3261
resistors, the least ratio read 11.245 five times and 11.753 twice (QP,
VTUNE 0). The tables give the first.

The wiring capacitance of each output, from
`python -m dapsize.layout.iq_coupling` on the same extractions, is given next
in fF. The differential-mode load of an output is its total plus its
capacitance to the other output of its VCO once more.

| figure | R0 | R1 |
|---|---|---|
| total IP / IM | 46.4 / 48.4 | 91.8 / 95.5 |
| C(IP, IM) | 5.6 | 19.1 |
| differential-mode load of IP | 52.0 | 110.9 |
| differential I-Q capacitance | 0.086 | 0.850 |

Of IP's 91.8 fF, 28.9 fF are to node A, 30.8 fF to VSS and 19.1 fF to IM (run
R1). The differential I-Q capacitance, (C(IP,QP) + C(IM,QM)) - (C(IP,QM) +
C(IM,QP)), rose tenfold. It is not yet separated by structure.

## 5. Via rows in Magic's extraction

Magic merges the cuts of an array into one contact region and joins it to
each metal at one node. Along a long strap this places the whole row's
current at one point, so the extraction adds the strap's lateral resistance
to the cuts'. The generator therefore draws long rows in groups of four cuts,
one cut left out between groups, which Magic reads as separate contacts.

`$PYTHON_EXE benches/review/via_row.py --out DIR` (run V) draws a 20 um
Metal1 bar under a Metal2 bar joined by one Via1 row, with a poly-contacted
gate at the far end of the Metal1 bar, and extracts it with Magic and the
kit's rules. It gives the resistance from the Metal2 end to the gate, against
a fine ladder of the same bars and cuts (the kit's 110 and 88 mohm/sq, 9 ohm
per Via1, 15 ohm per poly contact).

| row | cuts | Magic, ohm | ladder, ohm |
|---|---|---|---|
| one array | 49 | 20.652 | 17.853 |
| groups of four | 40 | 17.933 | 17.905 |

The single array reads 2.80 ohm (16 %) high, twice the ladder's resistance of
the bars and cuts. In groups of four it reads within 0.2 % of the ladder, and
the cut left out in five costs the ladder 0.05 ohm.

## 6. Attempts and the trade with wiring capacitance

The repair was drawn in six steps. Each was extracted by signoff and measured
by run R1's command. The swings of steps 0, 1, 2 and 6 are runs of the budget
decks (`benches/budget_extracted.sp` and `benches/budget_shorted.sp`, the peak
of the differential output over 25 to 30 ns), step 6 by `make budget` and step
0's rc figure by run C of *Simulation budget*. Those
of steps 3 to 5 come from scratch runs with no committed deck: 40 ns copies of
the same decks, the peak over 35 to 40 ns.

| step | change | least ratio | load of IP, fF | capacitance-only | rc |
|---|---|---|---|---|---|
| 0 | commit 7f956de | 0.33 | 52.0 | 10.957 GHz, 0.205 V | no oscillation |
| 1 | buses 4.6 and 3.8 um tall, straps of both outputs across M2, Metal3 plate on node A | 10.46 | 155 | 10.079 GHz, 0.2 mV | 10.069 GHz, 7.6 mV |
| 2 | M2 upside down, buses narrowed, node A's strap to mid-finger, no Metal3 plate | 8.98 | 107 | 10.451 GHz, 0.159 V | 10.449 GHz, 0.094 V |
| 3 | MV2's riser a Metal5 plate, IM's drop islands two TopVia1 rows | 9.76 | 108 | 10.448 GHz, 0.158 V | 10.445 GHz, 0.096 V |
| 4 | Metal3 on node A's strap, a VTUNE strap over the varactors | 9.67 | 109 | 10.432 GHz, 0.156 V | 10.422 GHz, 0.104 V |
| 5 | Metal4 on node A's strap, no VTUNE strap | 9.62 | 109 | 10.431 GHz, 0.156 V | 10.419 GHz, 0.106 V |
| 6 | IM's bus 3.6 um, IP's bus 1.2 um further up | 11.25 | 111 | 10.412 GHz, 0.154 V | 10.400 GHz, 0.114 V |

Step 1 met the loss budget, but its wiring capacitance lowered f0 so far
that the first hand sizing no longer started even with every resistance
shorted. The later steps traded resistance for capacitance.

On step 3 the resistance was split by net in the same scratch runs. With the
outputs' resistance alone (the other nets shorted) the swing is 0.127 V, with
the resistance of node A, VSS, VTUNE and IBIAS alone 0.136 V, with node A
shorted 0.120 V and with VTUNE shorted 0.097 V, against 0.096 V with all and
0.158 V with none. Node A's network therefore carries about as much of the
loss as the outputs, and VTUNE's none. The outputs' loss of about a tenth of
the tank's costs the swing a fifth, because the first hand sizing runs near
its start-up threshold at the extracted f0, where the swing falls about twice
as fast as the loss rises.

## 7. Checks

The measurement is product code with tests in `tests/test_rfpath.py`:

- a hand netlist of series and parallel resistors gives the hand figure from
  port to terminal;
- a branch of known R into known C gives 1 / (w^2 C^2 R) within 0.1 %, and two
  branches behind a shared feed give the hand figure within 0.1 %;
- the terminal capacitance in the differential mode against hand figures
  (core: sum, coupling: in power);
- of two outputs with unequal losses the worse is reported, handed in both
  orders, and a loss of 9.9 times Rp fails the budget where 10.1 times passes;
- a missing or garbled netlist, an element of no known kind, a device of no
  role and a port with no path to a terminal each fail, naming the file and
  the net;
- the shorted netlist keeps the ports, devices and wiring capacitors of a hand
  netlist, and a garbled one fails;
- a share of a drawn device reads as ng x m fingers of w x m in all, and a
  count 4e-12 from a whole number reads where one 2.4e-9 away fails;
- the drawn core meets the budget, on signoff's rc extraction written as
  drawn, in every test session, and the as-drawn and per-finger forms give the
  same Rp_eq within 1e-9.

## 8. Devices as drawn

### 8.1 Rewrite

signoff's extraction writes every MOS finger as a device of its own (w=2.5u
for a core finger, no ng, with ad, as, pd and ps, and pre_layout=0). The
kit's model reads single fingers differently from one instance with ng
(*dapsize — design plan*, Section 3, Device models, rule 1), so figures
simulated on that form carry the model's error as well as the wiring.
`python -m dapsize.asdrawn -o OUT [EXTRACTION [SCHEMATIC]]` writes each finger
as its drawn device's share, which the model reads exactly as one ng-th of
the whole device.

The drawn devices are the MOS lines of the rendered schematic
`cells/qvco_core/qvco_core.spice`. A finger belongs to the drawn device with
its model, L, finger width, gate net, body net and unordered pair of drain
and source nets, the net being the part of a node's name before the first
`__`. Net names are compared without case, because the extraction writes
internal nets in lower case (the schematic's NB is nb). Fingers of two
devices that share a gate but not a drain therefore stay apart. Where
several drawn devices have one signature (the dummies, every terminal on VSS
or on VTUNE), their fingers are dealt among them in the extraction's order,
ng each.

Each finger is written as `Xname d g s b model w=W l=L ng=NG m=1/NG
pre_layout=1` at its own nodes, where W and NG are the whole device's. Its
drain is placed on the drawn drain's net, because the kit's model gives the
drain and source of an even-ng device different junction areas. ad, as, pd
and ps are dropped, so that the model computes them for the whole device.
Fingers of one device at the same nodes merge into one line with m = k/NG,
written to 16 digits. A share copies the drawn device's other instance
parameters, such as rfmode. Resistors, capacitors and the other devices pass
unchanged. The first line names the command and both inputs.

The rewrite fails, naming the file and line, on a missing or unreadable file,
a line it cannot read, a finger that matches no drawn device, a drawn device
whose finger count is not its ng, a drawn device without fingers, and a
schematic device written with m other than 1. It reads both netlists with the
reader of `dapsize.rfpath`, which counts a share as ng x m fingers of w x m
in all.

The Make targets are given in the next table. Both are rewritten whenever
signoff's extraction, the schematic, the rewrite or its reader changes. signoff's own
per-finger files stay as they are.

| target | made from | device lines |
|---|---|---|
| `build/extracted/qvco_core.drawn.spice` | `build/extracted/qvco_core.spice` (rc) | 285 MOS shares, from 329 fingers |
| `build/extracted/qvco_core.drawn.c.spice` | `build/extracted/qvco_core.c.spice` (capacitance-only) | 18 MOS, one per drawn device, m=1 |

In the rc form only the varactor fingers that Magic joins at one node set
merge, so most lines stay one finger each. In the capacitance-only form every
finger of a device lies on the same nets, so each device is one instance
with m=1, as in the schematic.

`python -m dapsize.rfpath` gives the same figures on the as-drawn and the
per-finger rc extraction, to the last printed digit, because it splits each
device's load by width (run R2, `python -m dapsize.rfpath --varactor-model qs` on
`build/extracted/qvco_core.drawn.spice` and on
`build/extracted/qvco_core.spice`, at commit c20473b). The least ratio is 11.245, QP,
VTUNE 0, as in run R1.

### 8.2 pre_layout of the shares

`pre_layout=1` stands on schematics, and `pre_layout=0` only on an
extraction shown to carry what it removes (*dapsize — design plan*, Section
3, rule 2). Run P shows it on M1 (w 100 um, L 0.13 um, ng 40, tt, gate and
drain at 1.2 V, source at the predictor's node A of 0.658 V, 11.25 GHz,
quasi-static). The model figures come from the gate current of one copy per
driven terminal. The extraction's figures come from Magic's extraction of the
kit's `nmos` PCell of the same size alone, with the kit's magicrc and
`ext2spice cthresh 0`. They sum the capacitors from the gates to the
diffusion stripes. Counted from one end, the even stripes (both outer ones
among them) are the source and the odd ones the drain, as the kit's model
places them for an even ng.

The results are given in the next table, in fF.

| figure | pre_layout=1 | pre_layout=0 | removed | Magic, PCell alone |
|---|---|---|---|---|
| Cgg | 106.77 | 73.49 | 33.29 | 1.19 (to drain and source) |
| Cgd | 41.11 | 28.69 | 12.42 | 0.60 |
| Cgs | 61.25 | 41.92 | 19.33 | 0.60 |

Run P is `.venv/bin/python benches/review/pre_layout_m1.py --out DIR`, at
commit c20473b. pre_layout=0 removes 33 fF of M1's Cgg, and Magic carries 1.2 fF of it,
about 4 %. The wiring that the generator draws to the fingers (gate straps,
drain stacks, buses) is in the extraction in either case, and it is no part
of the device's overlap. The shares are therefore written with
`pre_layout=1`. signoff's per-finger lines keep the pre_layout=0 that signoff
writes, so they lack about 33 fF per M1-sized device.

### 8.3 Results

Run W is each budget deck run alone by ngspice with one thread, at most two
at a time, in a scratch folder set up as `make budget` sets up
`build/budget/`, on signoff's extraction of the GDS drawn at commit c20473b. The decks
marked * are scratch copies of a committed deck whose include names a variant
of the netlist: the as-drawn netlists written by `python -m dapsize.asdrawn
--pre-layout 0`, and signoff's fingers with pre_layout=1. The swing is the
peak of the differential output over 25 to 30 ns, f0 is taken over 100
cycles, and the cost is ngspice's transient time over the 30 simulated ns.
Other simulations shared the machine throughout.

The results at tt and VTUNE 0.6 V are given in the next table.

| deck | core | pre_layout | f0 GHz | swing I / Q V | s per ns | plan's figures |
|---|---|---|---|---|---|---|
| budget_schematic | schematic | 1 | 11.863 | 0.275 / 0.275 | 0.25 | 11.863 GHz, 0.275 V |
| budget_finger_extracted | per finger, rc | 0 | 10.400 | 0.114 / 0.114 | 15.8 | 10.400 GHz, 0.114 V |
| budget_finger_shorted | per finger, capacitance-only | 0 | 10.412 | 0.154 / 0.155 | 4.09 | 10.41 GHz, 0.154 V |
| budget_extracted | as drawn, rc | 1 | 10.636 | 0.154 / 0.154 | 9.68 | |
| budget_shorted | as drawn, capacitance-only | 1 | 10.640 | 0.185 / 0.185 | 0.24 | 10.64 GHz, 0.184 V |
| budget_extracted * | as drawn, rc | 0 | 11.734 | 0.249 / 0.249 | 9.93 | 11.73 GHz, 0.248 V |
| budget_shorted * | as drawn, capacitance-only | 0 | 11.733 | 0.270 / 0.271 | 0.27 | 11.73 GHz, 0.269 V |
| budget_finger_shorted * | per finger, capacitance-only | 1 | no oscillation | 0.8 nV / 0.8 nV | 2.87 | |
| budget_finger_extracted * | per finger, rc | 1 | no oscillation | -24 uV / -26 uV | 8.85 | |

Every figure of the plan is reproduced. The swing of a run that does not
oscillate is the settled offset between the outputs, and no f0 is measured.

Run W3 is `make budget` as a whole at commit 1c8c892, with its five decks
one after the other on two cores of the machine while a CI run held two
others. It gives the committed decks' f0 and swing of the table above to
the digits shown (schematic 11.863 GHz and 0.275 V, per finger 10.400 and
10.412 GHz at 0.114 and 0.154 V, as drawn 10.636 and 10.640 GHz at 0.154 and
0.185 V), at 0.27, 12.95, 4.28, 10.76 and 0.25 s per ns in the order of the
table, 869 s in all.

The extraction's f0 falls from the schematic's 11.863 GHz to 10.412 GHz per
finger (capacitance-only), by 1.451 GHz. Written as drawn at pre_layout=1, the
capacitance-only core differs from the schematic only by its wiring, and it
gives 10.640 GHz. The wiring therefore accounts for 1.223 GHz, 84 % of the
fall. The other 0.228 GHz is the per-finger form and signoff's pre_layout=0
together, which pull in opposite directions. At pre_layout=0 the per-finger
form lowers f0 from 11.733 to 10.412 GHz (1.321 GHz), while pre_layout=0
raises the as-drawn f0 from 10.640 to 11.733 GHz (1.093 GHz). At pre_layout=1
the per-finger form does not oscillate, in either extraction. The reading that
most of the fall is the per-finger form holds only against a merged netlist
at pre_layout=0, which Section 8.2 does not allow. The swing follows: 0.185 V
as drawn, 0.154 V per finger and 0.275 V on the schematic.

With the wiring resistance, the as-drawn core gives 10.636 GHz and 0.154 V,
17 % below its capacitance-only swing, where per finger the rc swing is 26 %
below (0.114 against 0.154 V). The resistance moves f0 by 4 and 12 MHz.

The shares also cut the cost. Written as drawn, the capacitance-only core
costs 0.24 s per ns, as the schematic does and within the 1.35 s per ns of
the bench budget (*Simulation budget*, Section 4), against 4.09 s per
finger. The rc form keeps a line for every finger's node set (285 shares)
and its 3261 resistors. It costs 0.61 to 0.63 times the per-finger rc form
in two pairs of runs made side by side: run W (290.3 against 474.6 s of
transient time) and run W2, the same two decks alone (332.6 against
532.0 s, 11.1 against 17.7 s per ns). The rc extraction written as drawn is
therefore still far above the bench budget.

### 8.4 Checks

The rewrite is product code with tests in `tests/test_asdrawn.py`:

- four single fingers of a hand netlist, two with drain and source swapped,
  become four shares of one device of ng 4 and four times the width, each
  with its drain on the drawn drain's net;
- fingers of two devices that share a gate but not a drain go to their own
  devices;
- the fingers of two dummies of one signature are dealt as two devices of
  ng 1;
- the capacitance-only form gives one line per device with m=1, fingers at
  one node set merge with m = k/ng, and wiring and other devices pass in
  place;
- m of an ng 14 and an ng 28 device reads back within 1e-12 of 1/ng, and a
  share keeps the drawn device's rfmode=1;
- a missing or garbled extraction, a finger of no drawn device, a drawn
  device one finger short, a drawn device without fingers and a schematic
  device split by m each fail, naming the file and line;
- signoff's rc extraction of the drawn core rewrites with every device's
  share count equal to its ng and its widths summing to its w;
- in one ngspice run, M1's 40 shares with their nodes joined against the
  instance (w=100u l=0.13u ng=40) at its tt bias give the same Cgg at
  11.25 GHz and the same drain current within 0.1 % (106.77 fF and 0.4648 mA
  both, to 1e-10), where the 40 single fingers give 145.61 fF.
