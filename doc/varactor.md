# Varactor tables

This document describes the C, G and Q tables of the tank varactor under
the kit's two MOS models, their lookups and checks, and the study that
names the form the tank study should take. Every figure was made at commit 680eb05
with the commands of Section 6 on the tables that `make varactor` writes.

## 1. Tables

### 1.1 Device and forms

The varactor is one `sg13_lv_pmos` instance with its drain, source and body
on VTUNE and its gate on the output. Two forms differ only in the gate's DC
level, as the next table gives.

| form | gate DC | operation | C against VTUNE |
|---|---|---|---|
| direct | 1.2 V, the outputs' DC level through the spirals | accumulation to depletion of the n-well | falls |
| inversion | 0 V | depletion to inversion by holes from the p+ drain and source | rises |

In the inversion form the tank adds two parts that the tables do not hold:
a series `cap_cmim` from the output to the gate, and an `rppd` from the gate
to VSS that holds the gate at 0 V. The coupling capacitor must be large
against the varactor, because the pair's C is the series sum and its
tuning ratio falls toward 1 as the two approach. The bias resistor R loads
the gate with a Q of about omega R C, which must stay well above the
varactor's own Q. The outputs' DC level can also be arranged for the
inversion form instead, with the same device and tables.

Both forms see the same device at the same gate-to-well voltage. The
direct form at VTUNE 1.2 V and the inversion form at 0 V both hold the gate
at the well's level, and their tables agree there (Section 4.2).

### 1.2 Models

Each table is made under one model, written on each instance as the next
table gives. Both use `pre_layout=1`, the kit's default on schematics.

| model | instance parameters | kit model card | content |
|---|---|---|---|
| qs | `rfmode=0 pre_layout=1` | `sg13g2_lv_pmos_psp` | quasi-static PSP, no gate, bulk or well resistance |
| rf | `rfmode=1 pre_layout=1` | `sg13g2_lv_pmos_psp_rf` | non-quasi-static PSP (swnqs 5), gate resistance rshg 20 ohm/sq and rgo 22 ohm per instance, bulk and well network, charge width plus 0.476 um per finger |

The RF form's gate resistance rgo and its bulk and well resistances
(`rbulko` 0.002 ohm m and `rwello` 0.001 ohm m over the finger width) are
fixed per instance and do not shrink as fingers are added. Its C and G are
therefore far from affine in W at a fixed finger width. In the RF tables of
tt, a line in W through 5 and 20 fingers of 2 um misses C by up to 62 % and
G by up to 203 % between 3 and 40 fingers (`python -m dapsize.varactor
study`). The RF tables are therefore made by finger count.

### 1.3 Sweep

`make varactor` runs `python -m dapsize.varactor sweep --out build/varactor`.
It writes one table per corner, form and model, twelve in all, named
`sg13_lv_pmos_FORM_MODEL_CORNER.json`. The sweep is set up as the next table
gives.

| item | value |
|---|---|
| corners | tt, ff and ss (`cornerMOSlv.lib`, sections `mos_tt`, `mos_ff`, `mos_ss`) |
| L | 0.13, 0.2, 0.25, 0.35, 0.5 and 1 um |
| finger width | 1, 2 and 4 um |
| finger count, qs | two copies, 5 and 20 fingers |
| finger count, rf | 1 to 8, 10 to 20 in steps of 2, 24 to 40 in steps of 4 |
| VTUNE | 0 to 1.2 V in 25 mV steps |
| frequency | 11.25 GHz |
| temperature | 27 C |
| probe | 1 V AC on the gate, drain, source and body at AC ground |

Each device is written as the netlists write it, one instance with its
`ng`. The decks use the KLU solver, because the default solver's time grows
with the square of the RF form's instance count, and KLU gives the same
figures to the last digit here.

### 1.4 Quantities

Each table's header names its form, model, `rfmode`, `pre_layout`, the
kit's corner section, the ngspice release, a hash of each kit file used
(the RF form's `psp103_nqs.osdi` and the PSP103 source among them), the
axes and the charge length of Section 3. A quasi-static table holds the
quantities of the next table on a (finger width, L, VTUNE) grid.

| quantity | unit | meaning |
|---|---|---|
| `c_ff_um` | fF/um | C per um of gate width, Im(Y) / omega |
| `g_us_um` | uS/um | G per um of gate width, Re(Y) |
| `q` | 1 | omega C / G of the per-um terms |
| `c0_ff` | fF | the part of a device's C that W does not scale |
| `g0_us` | uS | the part of a device's G that W does not scale |

A quasi-static device of width W has C = `c_ff_um` W + `c0_ff` and G =
`g_us_um` W + `g0_us`. The part of C that W does not scale is about 0.2 fF
per um of finger width, 0.403 fF in 2 um fingers, at every bias, L and
corner. It is
0.6 % of the 28 um tank varactor of the first sizing at VTUNE 0.6 V.

An RF table holds the quantities of the next table on a (finger width,
finger count, L, VTUNE) grid, each the figure of one whole instance.

| quantity | unit | meaning |
|---|---|---|
| `c_ff` | fF | C of one instance, Im(Y) / omega |
| `g_us` | uS | G of one instance, Re(Y) |
| `q` | 1 | Im(Y) / Re(Y) |

## 2. Lookups

`dapsize.varactor.lookup(corner, l_um, vtune_v, w_um, tables, form=...,
model=..., finger_um=...)` returns C in F, G in S and Q of one instance of
total width `w_um`. The defaults are the direct form, the quasi-static
model and 2 um fingers, the tank varactor of the first sizing. The module
constants `FORM_NAMES` and `MODEL_NAMES` list the forms and models.

L and the finger width must be swept values. VTUNE is interpolated by
Catmull-Rom cubics between the 25 mV nodes, and a node is read as itself.
A quasi-static lookup scales C and G affinely in W. An RF lookup needs a
whole finger count from 1 to 40, read at its node or, between nodes, with
1/Y linear in 1/ng. A VTUNE off the grid, an L or finger width not swept,
a W below one finger or not a whole number of fingers in the RF form, a
clipped L (Section 3), an unknown form or model, and a missing or garbled
table each fail with a message that names the table. A table is read once
per file version, and a lookup takes a few microseconds.

With the defaults the lookup gives the figures of the former tables. In
the predictor's output, `python -m dapsize predict --json --varactor-model
qs`, the figures at VTUNE 0 and 0.6 V are unchanged. Those that depend on
1.2 V move by at most 7.5e-10 relative, because the former lookup read the
last node through an interpolation weight of 1 - 1e-15 and the present one
reads the node itself.

The lookups were held against direct runs of the same devices halfway
between the VTUNE nodes, at every swept L and finger width, both forms and
both models, at tt (`python -m dapsize.varactor between`). The next table
gives the worst differences.

| model | devices | C | G | Q |
|---|---|---|---|---|
| qs | 3 to 40 fingers | +0.10 % | +0.24 % | +0.18 % |
| qs | 1 or 2 fingers | +0.10 % | -2.77 % | +2.85 % |
| rf | at a finger-count node (3, 5, 14) | +0.06 % | +0.13 % | -0.12 % |
| rf | between nodes (9 to 38 fingers) | +0.46 % | +0.74 % | +0.56 % |

So a lookup can be trusted within 1 % anywhere on the VTUNE axis, at any W
from 3 fingers up in the quasi-static form and at any whole finger count in
the RF form. Quasi-static devices of one or two fingers can be off by 3 % in
G and Q, because the affine form misses their per-instance terms. The worst
case, 0.74 % in G between finger-count nodes, lies at 9 fingers of 1 um, L
1 um, direct form, and the error falls toward 0.2 % at the upper counts.
Between finger widths and between lengths there is no interpolation.

## 3. Charge length

PSP103 computes its charge length, before its clip, as

    LEcv = L + delLPS - 2 LAP + DLQ,  delLPS = LVARO (1 + LVARL LEN / L) (1 + LVARW LEN / W)

with LEN = 1 um, W the finger width (W / NF in the PSP103 source), and a
clip at 1 nm. The module reads this form, LEN and the clip from the kit's
PSP103 source and fails if any of the lines differs. LVARO, LVARL, LVARW,
LAP and DLQ are read from the two PMOS model cards of
`sg13g2_moslv_parm.lib`. DLQ is an expression of `pre_layout`, `rfmode` and
`ng`, and LVARW is zero, so the finger width does not enter. The RF form's
DLQ is 20 nm shorter from 3 fingers up and 13.9 nm longer below 3 fingers.

The next table gives LEcv in nm at pre_layout=1, as each table header holds
it. No length is clipped.

| L (um) | qs | rf, 3 fingers or more | rf, 1 or 2 fingers |
|---|---|---|---|
| 0.13 | 54.88 | 34.88 | 68.80 |
| 0.2 | 133.85 | 113.85 | 147.77 |
| 0.25 | 187.19 | 167.19 | 201.10 |
| 0.35 | 291.00 | 271.00 | 304.91 |
| 0.5 | 443.85 | 423.85 | 457.77 |
| 1 | 947.19 | 927.19 | 961.10 |

A length is marked clipped where any of the three charge lengths is at or
below the clip. A lookup of a clipped length fails with a message that
names the length and the model, and the study never takes one.

The plan's figure of about 5 nm for the RF form at L 0.13 um does not
reproduce at pre_layout=1, where LEcv is 34.9 nm. The same formula at
pre_layout=0, which shortens DLQ by a further 30 nm, gives 4.88 nm, the
plan's figure. That is still above the 1 nm clip of the PSP103 source, so
even there the model does not clip. It does make the RF form's figures at
L 0.13 um rest on a charge length of a few nanometres.

## 4. Checks

### 4.1 Second simulation

The test `test_table_agrees_with_direct_run` runs each device of the next
table alone in its own small deck, with the default solver, and compares
the lookup with it. The figures are those of the tables of `make varactor`.

| model | form | corner | L (um) | fingers | VTUNE (V) | C table (fF) | C direct (fF) | C diff | Q table | Q direct | Q diff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| qs | direct | tt | 0.5 | 14 x 2 um | 0 | 162.735 | 162.735 | 0.000 % | 1437 | 1437 | 0.000 % |
| qs | direct | tt | 0.5 | 14 x 2 um | 0.6 | 68.248 | 68.248 | 0.000 % | 3426 | 3426 | -0.002 % |
| qs | inversion | ss | 0.13 | 3 x 2 um | 0.3125 | 5.700 | 5.700 | -0.002 % | 3003 | 2998 | +0.172 % |
| qs | direct | ff | 1 | 32 x 2 um | 1.0125 | 202.996 | 202.996 | 0.000 % | 4878 | 4878 | +0.001 % |
| rf | inversion | tt | 0.2 | 5 x 2 um | 0.4 | 19.103 | 19.103 | 0.000 % | 6.036 | 6.036 | 0.000 % |
| rf | direct | tt | 0.2 | 5 x 2 um | 0 | 12.176 | 12.176 | 0.000 % | 1.732 | 1.732 | 0.000 % |
| rf | inversion | tt | 0.35 | 9 x 1 um | 0.6125 | 43.491 | 43.481 | +0.024 % | 2.882 | 2.880 | +0.045 % |
| rf | inversion | tt | 0.13 | 2 x 1 um | 1.2 | 5.373 | 5.373 | 0.000 % | 59.43 | 59.43 | 0.000 % |

The tank varactor of the first sizing also agrees with run V of *First hand
sizing* within 3 % at every VTUNE and corner that run gives.

### 4.2 Hand figures

The next table gives the hand figures that the tests hold.

| check | figure | result |
|---|---|---|
| forms not swapped | quasi-static C at 1.2 V against 0 V, every corner, L and finger width | direct falls, inversion rises |
| forms meet | direct at VTUNE 1.2 V against inversion at 0 V, L 0.2 um, 5 x 2 um, both models | equal within 1e-4 |
| Q of the RF inversion form against 1/L^2 | Q at 1.2 V, 5 x 2 um, tt, L 0.2 against 0.35 um | 14.94 / 5.72 = 2.61, against (0.35 / 0.2)^2 = 3.06, 0.85 of it |
| same, quasi-static | as above | 1.14, far from 3.06 |
| LEcv by hand | 130 + 96.95 (1 - 0.03438 / 0.13) - 2 x 25.254 - 95.922 | 54.88 nm, as the module computes |

The RF form's Q follows 1/L^2 to between 0.87 and 0.94 of it in
neighbouring pairs of lengths from L 0.13 to 0.5 um. It falls short further out (0.77 from
0.2 to 0.5 um, 0.62 from 0.5 to 1 um), because the fixed gate resistance
rgo takes a growing share of the loss as C grows with L.

The charge length was held against the simulation once. The quasi-static
C per um of 2 um fingers at the strong end of each form (VTUNE 0 V direct,
1.2 V inversion, tt) was fitted by a straight line against LEcv and against
the drawn L, over all six lengths. The next table gives the fits.

| form | abscissa | slope (fF/um2) | intercept (fF/um) | worst residual |
|---|---|---|---|---|
| direct | LEcv | 11.74 | 0.580 | 0.77 % |
| direct | L | 11.98 | -0.246 | 7.98 % |
| inversion | LEcv | 12.09 | 0.771 | 0.84 % |
| inversion | L | 12.34 | -0.079 | 5.39 % |

C per um is a straight line in LEcv and not in L, which holds the 1/L term
of delLPS. The slope is the oxide capacitance that the intrinsic charge
sees, and the intercept is the overlap and fringe C per um of width.

## 5. Study

### 5.1 Per form and model

The next tables give, for each form and model, the device W 10 um in 5
fingers of 2 um at each corner and each length: C at both VTUNE ends, the
tuning ratio Cmax/Cmin over VTUNE 0 to 1.2 V, Q at both ends and at its
worst VTUNE, and C per um2 of gate area (W L). No length clips.

Direct form, quasi-static model:

| corner | L (um) | C at 0 V (fF) | C at 1.2 V (fF) | Cmax/Cmin | Q at 0 V | Q at 1.2 V | worst Q | at VTUNE (V) | Cmax (fF/um2) | Cmin (fF/um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.13 | 12.5 | 9.3 | 1.39 | 2269 | 3076 | 2269 | 0.000 | 9.65 | 6.94 |
| tt | 0.2 | 21.9 | 11.1 | 1.96 | 1811 | 3557 | 1811 | 0.000 | 10.95 | 5.57 |
| tt | 0.25 | 28.2 | 12.4 | 2.27 | 1674 | 3807 | 1674 | 0.000 | 11.28 | 4.96 |
| tt | 0.35 | 40.4 | 14.8 | 2.73 | 1531 | 4184 | 1531 | 0.000 | 11.55 | 4.23 |
| tt | 0.5 | 58.4 | 18.3 | 3.20 | 1430 | 4572 | 1430 | 0.000 | 11.68 | 3.65 |
| tt | 1 | 117.3 | 29.6 | 3.96 | 1318 | 5225 | 1318 | 0.000 | 11.73 | 2.96 |
| ff | 0.13 | 12.8 | 9.6 | 1.38 | 2222 | 2974 | 2222 | 0.000 | 9.86 | 7.14 |
| ff | 0.2 | 22.5 | 11.5 | 1.96 | 1765 | 3449 | 1765 | 0.000 | 11.23 | 5.74 |
| ff | 0.25 | 29.0 | 12.8 | 2.27 | 1629 | 3700 | 1629 | 0.000 | 11.59 | 5.10 |
| ff | 0.35 | 41.6 | 15.2 | 2.74 | 1487 | 4081 | 1487 | 0.000 | 11.89 | 4.33 |
| ff | 0.5 | 60.2 | 18.7 | 3.23 | 1387 | 4475 | 1387 | 0.000 | 12.04 | 3.73 |
| ff | 1 | 121.2 | 30.1 | 4.03 | 1277 | 5145 | 1277 | 0.000 | 12.12 | 3.01 |
| ss | 0.13 | 12.3 | 9.0 | 1.40 | 2314 | 3179 | 2314 | 0.000 | 9.47 | 6.74 |
| ss | 0.2 | 21.4 | 10.8 | 1.98 | 1855 | 3666 | 1855 | 0.000 | 10.69 | 5.41 |
| ss | 0.25 | 27.5 | 12.1 | 2.28 | 1717 | 3915 | 1717 | 0.000 | 10.99 | 4.82 |
| ss | 0.35 | 39.3 | 14.4 | 2.72 | 1574 | 4288 | 1574 | 0.000 | 11.23 | 4.12 |
| ss | 0.5 | 56.7 | 17.9 | 3.17 | 1473 | 4668 | 1473 | 0.000 | 11.34 | 3.58 |
| ss | 1 | 113.8 | 29.2 | 3.90 | 1360 | 5303 | 1360 | 0.000 | 11.38 | 2.92 |

Direct form, RF model:

| corner | L (um) | C at 0 V (fF) | C at 1.2 V (fF) | Cmax/Cmin | Q at 0 V | Q at 1.2 V | worst Q | at VTUNE (V) | Cmax (fF/um2) | Cmin (fF/um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.13 | 12.0 | 11.5 | 1.09 | 5.26 | 33.4 | 5.26 | 0.000 | 9.23 | 8.44 |
| tt | 0.2 | 12.2 | 13.4 | 1.11 | 1.73 | 10.4 | 1.73 | 0.000 | 6.76 | 6.09 |
| tt | 0.25 | 11.4 | 14.3 | 1.25 | 1.41 | 6.47 | 1.41 | 0.000 | 5.71 | 4.56 |
| tt | 0.35 | 10.5 | 15.0 | 1.44 | 1.18 | 3.78 | 1.18 | 0.000 | 4.29 | 2.99 |
| tt | 0.5 | 9.8 | 15.0 | 1.53 | 1.07 | 2.54 | 1.07 | 0.000 | 3.00 | 1.96 |
| tt | 1 | 9.1 | 13.6 | 1.50 | 0.96 | 1.64 | 0.96 | 0.000 | 1.36 | 0.91 |
| ff | 0.13 | 12.2 | 11.9 | 1.08 | 5.12 | 32.3 | 5.12 | 0.000 | 9.37 | 8.65 |
| ff | 0.2 | 12.2 | 13.8 | 1.13 | 1.71 | 10.2 | 1.71 | 0.000 | 6.91 | 6.11 |
| ff | 0.25 | 11.4 | 14.6 | 1.28 | 1.40 | 6.40 | 1.40 | 0.000 | 5.86 | 4.57 |
| ff | 0.35 | 10.5 | 15.4 | 1.46 | 1.18 | 3.77 | 1.18 | 0.000 | 4.39 | 3.00 |
| ff | 0.5 | 9.8 | 15.3 | 1.56 | 1.07 | 2.56 | 1.07 | 0.000 | 3.06 | 1.97 |
| ff | 1 | 9.1 | 13.9 | 1.52 | 0.97 | 1.66 | 0.97 | 0.000 | 1.39 | 0.91 |
| ss | 0.13 | 11.8 | 11.2 | 1.10 | 5.38 | 34.6 | 5.38 | 0.000 | 9.09 | 8.23 |
| ss | 0.2 | 12.1 | 13.1 | 1.10 | 1.75 | 10.6 | 1.75 | 0.000 | 6.66 | 6.06 |
| ss | 0.25 | 11.4 | 13.9 | 1.22 | 1.42 | 6.56 | 1.42 | 0.000 | 5.56 | 4.55 |
| ss | 0.35 | 10.4 | 14.7 | 1.41 | 1.19 | 3.79 | 1.19 | 0.000 | 4.20 | 2.98 |
| ss | 0.5 | 9.8 | 14.7 | 1.51 | 1.07 | 2.53 | 1.07 | 0.000 | 2.95 | 1.95 |
| ss | 1 | 9.0 | 13.4 | 1.48 | 0.96 | 1.61 | 0.96 | 0.000 | 1.34 | 0.90 |

Inversion form, quasi-static model:

| corner | L (um) | C at 0 V (fF) | C at 1.2 V (fF) | Cmax/Cmin | Q at 0 V | Q at 1.2 V | worst Q | at VTUNE (V) | Cmax (fF/um2) | Cmin (fF/um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.13 | 9.3 | 14.9 | 1.61 | 3076 | 1914 | 1914 | 1.150 | 11.44 | 7.12 |
| tt | 0.2 | 11.1 | 24.3 | 2.18 | 3557 | 1632 | 1631 | 1.125 | 12.15 | 5.57 |
| tt | 0.25 | 12.4 | 30.7 | 2.48 | 3807 | 1536 | 1536 | 1.125 | 12.29 | 4.95 |
| tt | 0.35 | 14.8 | 43.2 | 2.95 | 4184 | 1431 | 1430 | 1.125 | 12.36 | 4.18 |
| tt | 0.5 | 18.3 | 61.7 | 3.44 | 4572 | 1353 | 1352 | 1.125 | 12.35 | 3.59 |
| tt | 1 | 29.6 | 122.7 | 4.27 | 5225 | 1261 | 1260 | 1.125 | 12.27 | 2.88 |
| ff | 0.13 | 9.6 | 15.4 | 1.61 | 2974 | 1848 | 1848 | 1.150 | 11.83 | 7.37 |
| ff | 0.2 | 11.5 | 25.0 | 2.18 | 3449 | 1581 | 1580 | 1.100 | 12.53 | 5.75 |
| ff | 0.25 | 12.8 | 31.6 | 2.48 | 3700 | 1490 | 1489 | 1.100 | 12.66 | 5.10 |
| ff | 0.35 | 15.2 | 44.5 | 2.95 | 4081 | 1390 | 1388 | 1.075 | 12.72 | 4.31 |
| ff | 0.5 | 18.7 | 63.4 | 3.44 | 4475 | 1315 | 1313 | 1.075 | 12.71 | 3.70 |
| ff | 1 | 30.1 | 125.9 | 4.27 | 5145 | 1227 | 1225 | 1.050 | 12.62 | 2.96 |
| ss | 0.13 | 9.0 | 14.4 | 1.61 | 3179 | 1978 | 1978 | 1.175 | 11.07 | 6.89 |
| ss | 0.2 | 10.8 | 23.6 | 2.18 | 3666 | 1682 | 1682 | 1.175 | 11.78 | 5.41 |
| ss | 0.25 | 12.1 | 29.8 | 2.49 | 3915 | 1582 | 1582 | 1.175 | 11.93 | 4.80 |
| ss | 0.35 | 14.4 | 42.0 | 2.96 | 4288 | 1472 | 1472 | 1.175 | 12.01 | 4.06 |
| ss | 0.5 | 17.9 | 60.0 | 3.44 | 4668 | 1390 | 1390 | 1.175 | 12.01 | 3.49 |
| ss | 1 | 29.2 | 119.5 | 4.26 | 5303 | 1295 | 1295 | 1.175 | 11.95 | 2.80 |

Inversion form, RF model:

| corner | L (um) | C at 0 V (fF) | C at 1.2 V (fF) | Cmax/Cmin | Q at 0 V | Q at 1.2 V | worst Q | at VTUNE (V) | Cmax (fF/um2) | Cmin (fF/um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.13 | 11.5 | 16.4 | 1.42 | 33.4 | 30.6 | 26.0 | 0.450 | 12.60 | 8.87 |
| tt | 0.2 | 13.4 | 27.8 | 2.07 | 10.4 | 14.9 | 6.04 | 0.400 | 13.88 | 6.71 |
| tt | 0.25 | 14.3 | 35.4 | 2.48 | 6.47 | 10.2 | 3.71 | 0.400 | 14.17 | 5.71 |
| tt | 0.35 | 15.0 | 49.5 | 3.29 | 3.78 | 5.72 | 2.32 | 0.425 | 14.14 | 4.29 |
| tt | 0.5 | 15.0 | 65.7 | 4.37 | 2.54 | 3.11 | 1.71 | 0.500 | 13.13 | 3.00 |
| tt | 1 | 13.6 | 70.1 | 5.14 | 1.64 | 1.25 | 1.22 | 0.925 | 7.01 | 1.36 |
| ff | 0.13 | 11.9 | 16.9 | 1.42 | 32.3 | 29.9 | 25.9 | 0.375 | 13.03 | 9.15 |
| ff | 0.2 | 13.8 | 28.6 | 2.07 | 10.2 | 15.0 | 6.09 | 0.350 | 14.31 | 6.91 |
| ff | 0.25 | 14.6 | 36.5 | 2.49 | 6.40 | 10.3 | 3.72 | 0.350 | 14.60 | 5.86 |
| ff | 0.35 | 15.4 | 51.0 | 3.32 | 3.77 | 5.79 | 2.31 | 0.400 | 14.56 | 4.39 |
| ff | 0.5 | 15.3 | 67.7 | 4.42 | 2.56 | 3.14 | 1.70 | 0.450 | 13.54 | 3.06 |
| ff | 1 | 13.9 | 72.1 | 5.18 | 1.66 | 1.25 | 1.21 | 0.875 | 7.21 | 1.39 |
| ss | 0.13 | 11.2 | 15.9 | 1.42 | 34.6 | 31.4 | 26.1 | 0.525 | 12.20 | 8.60 |
| ss | 0.2 | 13.1 | 26.9 | 2.06 | 10.6 | 15.0 | 5.97 | 0.450 | 13.47 | 6.53 |
| ss | 0.25 | 13.9 | 34.4 | 2.47 | 6.56 | 10.2 | 3.69 | 0.450 | 13.76 | 5.56 |
| ss | 0.35 | 14.7 | 48.1 | 3.27 | 3.79 | 5.71 | 2.33 | 0.475 | 13.75 | 4.20 |
| ss | 0.5 | 14.7 | 63.9 | 4.34 | 2.53 | 3.11 | 1.72 | 0.550 | 12.77 | 2.95 |
| ss | 1 | 13.4 | 68.6 | 5.12 | 1.61 | 1.26 | 1.23 | 0.950 | 6.86 | 1.34 |

The quasi-static Q is a model figure in the thousands at every point,
because that model has no gate, bulk or well resistance. In the RF form the
direct form hardly tunes. Its ratio is 1.08 to 1.56, its worst Q 0.96 to
5.4, and from L 0.2 um up its C rises with VTUNE, the wrong sign for this
form. Its accumulation charge reaches the gate only through the per-instance
well and bulk resistances and does not follow at 11.25 GHz. The inversion
form keeps a ratio of 1.42 to 5.2 in the RF form, with its worst Q near the
threshold (VTUNE 0.35 to 0.55 V up to L 0.5 um), where C moves fastest.
The corners move the ratio by under 3 % and the worst Q by under 4 %.

### 5.2 Against the plan's figures

The next table compares the figures quoted in the plan, Section 3, Device
models, rule (4), with the tables.

| device | plan | tables | reproduces |
|---|---|---|---|
| first sizing's varactor, direct, L 0.5 um, 14 x 2 um, tt, qs | Q 2,000 to 4,600 | C 162.7 falling to 50.4 fF, Q 1,437 to 4,638 | upper end only, the tables give 1,437 at VTUNE 0 |
| same, rf | Q 1.5 to 2.3 | C 22.0 rising to 30.3 fF, Q 2.13 to 3.07 | no, the tables give Q 2.1 to 3.1 |
| inversion, L 0.2 um, 5 x 2 um, tt, rf | 13.4 to 27.8 fF at Q 6 to 15 | 13.4 to 27.8 fF at Q 6.04 to 14.9 | yes |
| same, qs | 11.2 to 24.3 fF | 11.1 to 24.3 fF | yes, within 0.1 fF |
| direct, L 0.2 um, 5 x 2 um, tt, rf | 12.2 to 13.4 fF | 12.2 to 13.4 fF | yes |
| RF charge length at L 0.13 um | clips to about 5 nm | 34.9 nm at pre_layout=1, 4.9 nm at pre_layout=0, clip 1 nm | only at pre_layout=0, and not a clip |

The first sizing's varactor in the RF form does reproduce the plan's finding
that it does not tune and tunes with the wrong sign. The figures of that
device come from `python -m dapsize.varactor show 0.5 28 --model rf` and the
quasi-static default.

### 5.3 Form for the tank study

The band of 44.1 to 46.05 GHz is 4.4 % in frequency at the input, about 9 %
in total tank C. With the fixed margins of the plan, Section 3, 2.5 % in
frequency at each band edge, the tank must tune its C by about 20 %. The
varactor's loss at its worst VTUNE enters the tank as a Q floor. For a tank
that tunes its C by a ratio R with a fixed C_f beside k varactors,
C_f = k (Cmax - R Cmin) / (R - 1), and the varactor alone limits the tank's
Q to the least over VTUNE of Q (C_f + k C) / (k C), whatever k. A varactor
whose ratio is below R cannot tune the tank by R at all. The next table
gives this floor under the worse of the two models at each VTUNE (C from the
model whose C moves less, Q the lower of the two), for the study device at
tt (`python -m dapsize.varactor study`). The inversion form's floors at ff
and ss differ from tt by under 2 %. The direct form's move more, and at ff
its ratio of 1.08 at L 0.13 um cannot tune the tank by 9 %.

| form | L (um) | C from | Cmax/Cmin | worst Q | at VTUNE (V) | tank Q floor, 9 % | tank Q floor, 20 % |
|---|---|---|---|---|---|---|---|
| direct | 0.13 | rf | 1.09 | 5.26 | 0.000 | 5.4 | cannot |
| direct | 0.2 | rf | 1.11 | 1.73 | 0.000 | 2.1 | cannot |
| direct | 0.25 | rf | 1.25 | 1.41 | 0.000 | 3.9 | 1.8 |
| direct | 0.35 | rf | 1.44 | 1.18 | 0.000 | 5.7 | 2.6 |
| direct | 0.5 | rf | 1.53 | 1.07 | 0.000 | 6.3 | 2.8 |
| direct | 1 | rf | 1.50 | 0.97 | 0.000 | 5.4 | 2.4 |
| inversion | 0.13 | rf | 1.42 | 26.0 | 0.450 | 102 | 49 |
| inversion | 0.2 | qs | 2.18 | 6.04 | 0.400 | 51 | 24 |
| inversion | 0.25 | qs | 2.48 | 3.71 | 0.400 | 34 | 16 |
| inversion | 0.35 | qs | 2.95 | 2.32 | 0.425 | 22 | 11 |
| inversion | 0.5 | qs | 3.44 | 1.71 | 0.500 | 16 | 7.9 |
| inversion | 1 | rf | 5.14 | 1.22 | 0.925 | 12 | 6.1 |

The RF form's Q depends on the finger width and on the finger count of one
instance, because rgo and the well network are fixed per instance. The next
table gives the inversion form at tt for other drawings of one instance,
from `python -m dapsize.varactor study --finger F --ng N`.

| L (um) | fingers | C at 1.2 V (fF) | Cmax/Cmin | worst Q | tank Q floor, 9 % | tank Q floor, 20 % |
|---|---|---|---|---|---|---|
| 0.13 | 3 x 1 um | 4.5 | 1.59 | 44.5 | 231 | 110 |
| 0.13 | 5 x 1 um | 7.4 | 1.61 | 34.9 | 185 | 88 |
| 0.13 | 10 x 1 um | 14.6 | 1.62 | 23.1 | 124 | 60 |
| 0.13 | 3 x 2 um | 10.3 | 1.39 | 34.1 | 128 | 61 |
| 0.13 | 10 x 2 um | 31.6 | 1.45 | 16.5 | 66 | 32 |
| 0.13 | 20 x 2 um | 61.6 | 1.47 | 9.6 | 37 | 18 |
| 0.13 | 5 x 4 um | 29.6 | 1.42 | 15.2 | 56 | 28 |
| 0.2 | 3 x 1 um | 7.3 | 2.15 | 7.1 | 58 | 28 |
| 0.2 | 5 x 1 um | 12.1 | 2.18 | 6.1 | 52 | 25 |
| 0.2 | 10 x 1 um | 23.9 | 2.20 | 5.0 | 43 | 21 |
| 0.2 | 3 x 2 um | 14.7 | 2.15 | 7.0 | 58 | 28 |
| 0.2 | 10 x 2 um | 48.2 | 2.20 | 4.7 | 40 | 19 |
| 0.2 | 20 x 2 um | 95.9 | 2.21 | 3.6 | 29 | 14 |
| 0.2 | 5 x 4 um | 49.8 | 2.05 | 5.2 | 40 | 19 |
| 0.25 | 3 x 1 um | 9.2 | 2.45 | 4.2 | 38 | 18 |
| 0.25 | 10 x 2 um | 61.0 | 2.51 | 3.0 | 28 | 13 |
| 0.25 | 5 x 4 um | 61.6 | 2.48 | 3.3 | 30 | 14 |

The tank study should take the inversion form, at L 0.13 to 0.2 um, finger
widths of 1 to 2 um and 3 to 5 fingers per instance, with the varactor's C
made up of several such instances. The reasons are these:

- Under the worse of the two models the direct form cannot tune the tank by
  20 % at L 0.13 and 0.2 um, and at any length it leaves a tank Q floor at
  tt of 6.3 or less at 9 % and 2.8 or less at 20 %. The tank's own Q at the output
  node is about 8 in the predictor, so the direct form would dominate the
  tank's loss and cannot be relied on to tune.
- The inversion form at L 0.2 um leaves a floor of 51 to 58 at 9 % and 24 to
  28 at 20 % in 3 to 5 fingers of 1 to 2 um. At L 0.13 um the floor is 102
  to 231 at 9 % and 49 to 110 at 20 %. From L 0.25 um the floor falls below
  40 at 9 % and below 20 at 20 %, because the worst Q falls about as 1/L^2
  while the ratio grows slowly.
- Wider fingers and more fingers per instance lower the worst Q through the
  per-instance rgo: at L 0.2 um, 20 fingers of 2 um in one instance give a
  floor of 29 at 9 % against 58 for 3 fingers.

L 0.2 um is the reference of this range. At L 0.13 um the RF form's charge
length is 34.9 nm at pre_layout=1 and 4.9 nm at pre_layout=0, so its
figures move strongly with pre_layout, and its ratio of 1.4 to 1.6 leaves
less room above the 1.2 that the band with its margins needs. The bias `rppd` and the
coupling `cap_cmim` of Section 1.1 enter the tank study as parts of the
varactor branch.

## 6. Cost and commands

The next table gives the commands and their cost, measured on the 8-core
machine of the project with 2 ngspice jobs.

| command | what it makes | wall time |
|---|---|---|
| `make varactor` (`python -m dapsize.varactor sweep --out build/varactor`) | the twelve tables | 22.1 and 23.6 s in two runs |
| `python -m dapsize.varactor study [--finger F --ng N]` | the tables of Section 5, the charge length and its fit | 0.5 s |
| `python -m dapsize.varactor between` | the accuracy between points of Section 2 | 6.0 and 6.8 s |
| `python -m dapsize.varactor show L W [--form --model --finger]` | C, G and Q of one device at every corner | under 1 s |
| `pytest tests/test_varactor.py` | the tests, with a sweep of their own | 9.3 s |

The sweep takes 42 s of CPU time in all. Its RF-form decks hold 342
instances each and its quasi-static decks 36.
