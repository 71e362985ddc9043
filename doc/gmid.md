# gm/ID tables

This document describes the gm/ID tables of the kit's low-voltage MOS
devices, which the predictor uses to size the core, coupling and tail
devices.

## 1. Tables

`make gmid` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice at the kit's
corners tt, ff and ss (`cornerMOSlv.lib`, sections `mos_tt`, `mos_ff` and
`mos_ss`) and writes one table per device and corner to `build/gmid/`. The
sweep is set up as the next table gives.

| item | value |
|---|---|
| device | W 100 um in 40 fingers of 2.5 um, as in the core pairs |
| L | 0.13, 0.18, 0.25, 0.5 and 1 um |
| VSB | 0 to 1 V in 250 mV steps |
| VGS | 0 to 1.5 V in 25 mV steps |
| VDS | 0.025 to 1.5 V in 25 mV steps |
| temperature | 27 C |
| PMOS | all voltages and figures as magnitudes |

The VSB axis is needed because the core devices sit with their sources on
node A, about 0.66 V above the body at tt. The device is 100 um wide because
each device adds about 1 fF of gate capacitance that does not grow with W.
At 10 um that part is 9 % of cgg per um, and at 100 um it is under 1 %.

Each table holds the per-W figures of the next table at every grid point.
Its header names the generator, the kit's corner section, the ngspice version
and a hash of each kit file used.

| figure | unit | source |
|---|---|---|
| ID/W | uA/um | PSP operating point, one DC sweep per corner and device |
| gm/ID, gds/ID | 1/V | PSP operating point |
| fT | GHz | gm / (2 pi cgg) |
| cgg | fF/um | PSP cgg plus the overlap terms cgsol and cgdol |
| cgd | fF/um | PSP cgd plus the overlap term cgdol |
| cdg | fF/um | AC run at 100 MHz, -Im(Ydg) / omega, the drain current of a gate-driven copy |
| cdd, css | fF/um | AC run at 100 MHz, Im(Y) / omega at the drain and at the source |
| gss/ID | 1/V | AC run at 100 MHz, Re(Y) at the source (gm + gmb + gds) over ID |
| vth | V | PSP operating point |

Note that cdd and css are measured and not read from the operating point,
because the model's sum of intrinsic, overlap and junction terms leaves out
its source and drain resistances, which moves them by up to 11 % for the
NMOS at L = 0.13 um. In saturation cdg, the drain charge against the gate
voltage, is not cgd. Both enter the capacitance of an output node of the
cross-coupled pair, and their difference gives the coupling devices a
conductance that favours one quadrature mode (*Predictor*, Section 2).

## 2. Lookups

`dapsize.gmid.lookup(device, corner, l_um, quantity, vgs, vds, table_dir, vsb)`
interpolates a table cubically in VSB, VGS and VDS, ID/W and gds/ID in their
logarithm. `dapsize.gmid.column` gives one quantity on the VGS grid at one
VSB and VDS.
`dapsize.gmid.by_gmid(device, corner, l_um, gm_id, vds, quantity)` finds the
VGS of a gm/ID on the branch above the gm/ID peak, by bisection with 40
steps, and returns a figure there. A point outside the grid, an L that was
not swept, a gm/ID outside the table's range, and a missing or garbled table
each fail with a message that names the table and the range.

## 3. Checks

The tables are held against a second simulation: `python -m dapsize.gmid
point sg13_lv_nmos tt 0.13 0.542 0.542 --vsb 0.658` runs the device alone at
the core pair's bias of the first hand sizing (tt), between grid points,
with `.op` and AC runs, and prints the next table.

| figure | table | direct run | difference |
|---|---|---|---|
| ID/W (uA/um) | 4.6175 | 4.6175 | 0.000 % |
| gm/ID (1/V) | 15.616 | 15.604 | +0.075 % |
| gds/ID (1/V) | 1.2821 | 1.2824 | -0.018 % |
| fT (GHz) | 10.755 | 10.746 | +0.081 % |
| cgg (fF/um) | 1.0670 | 1.0671 | -0.006 % |
| cgd (fF/um) | 0.41114 | 0.41114 | 0.000 % |
| cdg (fF/um) | 0.47976 | 0.47978 | -0.004 % |
| cdd (fF/um) | 0.57765 | 0.57766 | -0.001 % |
| css (fF/um) | 0.74215 | 0.74223 | -0.010 % |
| gss/ID (1/V) | 18.190 | 18.177 | +0.070 % |

`tests/test_gmid.py` holds four such points within 1 % in all ten figures,
runs its own small sweep, and checks that ff gives more ID/W than tt and ss
less, that a body bias raises vth and lowers ID, and that gm/ID stays below
q/kT.

## 4. Cost and plot

The whole sweep, six ngspice runs of one thread each with two at a time,
takes 98.8 s of wall time and 191 s of processor time (median of three runs
after one warm-up, `python -m dapsize.gmid sweep`). `doc/gmid.png`, written
by `make plots`, shows gm/ID against ID/W and fT against gm/ID for both
devices at each corner and L, at VDS 0.6 V.

Note that at ss the PMOS at L = 0.5 and 1 um, with VGS 0 and VDS of
1.425 V or more, is off and leaks, and its gm is then negative. Those
entries are kept as simulated.
