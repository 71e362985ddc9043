# First hand sizing

This document records the first hand sizing of `ilfd_core` and `qvco_core`. It
was made before the predictor of *dapsize — design plan*, Section 3, existed.
Each number names the formula or the run that made it. The runs are committed
decks under `benches/sizing/`, started with the commands of Section 9, except
the scratch runs named in Section 8, finding 2. All figures are a first cut.
The spiral model is a stated model and not a field solution, and the
transistor figures come from schematic simulation only. Every simulated
figure of Sections 1 to 10 was made with the kit's quasi-static MOS model
(rfmode=0) on every device, at the kit's default pre_layout=1. Section 11
gives the free-running figures with the varactors in the kit's RF form.

The figures of runs A and F were re-run at commit b7d7264 and replace those
of the first cut, which were taken on the spiral model as it stood before
commit 122d334. That commit added a fringe term to the model's oxide C, which
rose from 2.9 fF to 13.24 fF at each end of the tank spiral at tt. The extra
capacitance loads each output through the model's substrate network, so f0,
the swing and the start-up margins of these decks came out lower. Run F moved
from 11.931 to 11.862 GHz at tt and VTUNE 0.6 V, and the margins of run A
fell by 0.01 to 0.03. The figures of run S were taken on the same earlier
model, and the deck gives them at commit ef13ce7. At commit b7d7264 it gives
the spiral figures of *Spiral model, coupling and the tank spiral*,
Section 2.3. Runs N, P and V give the figures of this document at commit
b7d7264.

## 1. Summary

In run F, with quasi-static devices, the first cut meets the tuning band at
tt, the tuning span at every corner and the power limit at every corner, and
quadrature holds at tt and ss.

Two rows are not met. The start-up gm margin at ss is 1.10 to 1.33 over
VTUNE in run A and 1.11 by hand at 10.9 GHz (Section 4.3), against the >= 2
that *dapsize — design plan* asks for. The quasi-static free-running swing
of run F is 0.14 to 0.29 V at the points in quadrature, and the
startup_swing row asks for >= 0.3 V. Quadrature is also lost at ff for
VTUNE >= 0.6 V (run F).

All three shortfalls come from the tank. An `inductor2` whose 30 um frame fits
the 126 um pitch of the 2 x 2 grid has an Rp of only about 210 ohm at
11.25 GHz (Q 7.2, run S). No core sizing within 3.66 mW makes up for that.
Section 8 gives the numbers and the options. They need a decision in
*dapsize — design plan*, not a sizing change.

With its four varactors in the kit's RF form, the first cut does not tune at
tt (Section 11). It runs at 12.536 GHz at VTUNE 0 and 12.416 GHz at 1.2 V,
above the whole tt band, with a swing of 0.244 to 0.248 V.

## 2. Tank spiral

### 2.1 Geometry of the kit PCell (SG13_dev `inductor2`)

The geometry below is read from the code of the kit's `inductor2` PCell:

- `d` is the inner diameter, measured flat to flat. The PCell raises `d` to its
  least value dmin(w, s, nr_r).
- `nr_r` counts full turns. The first turn is the innermost, and each outer
  turn adds 2 (w + s) + 20 nm to the diameter, so
  d_out = d + 2 nr w + 2 (nr - 1) s.
- For `nr_r` >= 2 the leads are TopMetal1. Each lead is joined to the inner
  turn by a TopVia2 array of nv x nv vias, with
  nv = round((w + 0.06)/1.96 - 0.5). Each crossing has a TopMetal1 underpass
  with an array at both ends.
- The keep-out frame (IND marker) is d + 2 nr (w + s + 0.01) - 2 s + 60 um,
  which is d_out + 60.

### 2.2 Frame limit

The 2 x 2 grid of square pitch in the 252 um core height sets a pitch of
126 um. The frame must fit this pitch, so d_out <= 66 um. This has the
following consequences:

- `nr_r` = 3 does not fit, because dmin alone is 58.6 um at w = 3 um.
- `nr_r` = 2 allows w <= 4.2 um at s = 2.1 um.
- A width w < 3.86 um gets only one via per array. At 1.1 ohm per TopVia2 and
  4 arrays in series, this adds 4.4 ohm.

### 2.3 Candidates and choice

The candidates are listed in the table below. All were drawn and lie on the
5 nm grid (run G). L and R come from run P (`dapsize/firstcut.py`) at
11.25 GHz and tt, and Rp = (wL)^2/R + R. The column ss_Rp is taken at
10.9 GHz with the ss `spiral_rsh`.

| w um | s um | d um | nr_r | frame um (drawn) | L pH (leads incl.) | R_ac ohm | Q | Rp ohm | ss_Rp ohm |
|---|---|---|---|---|---|---|---|---|---|
| 4 | 2.1 | 45 | 2 | 125.24 | 398.8 | 3.88 | 7.26 | 208.6 | 171.5 |
| 4.2 | 2.1 | 44 | 2 | 125.04 | 387.4 | 3.73 | 7.33 | 204.5 | 168.5 |
| 3.5 | 2.1 | 47 | 2 | 125.24 | 423.6 | 7.60 | 3.94 | 125.6 | 110.0 |
| 3 | 2.1 | 49 | 2 | 125.24 | 450.1 | 8.16 | 3.90 | 132.3 | 115.2 |
| 6 | 2.1 | 54 | 1 | 126.02 (too big) | 141.4 | 1.02 | 9.75 | 98.5 | 77.3 |
| 8 | 2.1 | 50 | 1 | 126.02 (too big) | 126.6 | 0.76 | 11.85 | 106.8 | 83.7 |
| 6 | 2.1 | 60 | 2 | 148.24 (too big) | 522.6 | 2.88 | 12.81 | 476.1 | 381.9 |
| 6 | 3 | 70 | 2 | 160.04 (too big) | 615.5 | 3.18 | 13.69 | 598.6 | 478.9 |

The tank spiral is `inductor2` w=4u s=2.1u d=45u nr_r=2 (first row), the
candidate with the largest Rp whose frame fits.

### 2.4 Drawn figures (run G)

The drawn figures of the chosen spiral are compared with the model lengths in
the table below (run G, `benches/sizing/spiral_grid.py`).

| quantity | drawn | model |
|---|---|---|
| off-grid vertices, on every layer | 0 of 256 | |
| frame (IND bbox) | 125.24 x 125.24 um | |
| metal | 65.22 x 96.22 um | |
| TopMetal2 | 1425.66 um2, that is 356.4 um of trace at w = 4 um | 365.2 um of turns (+2.5 %) |
| TopMetal1 | 408.90 um2, that is 102.2 um | 88.8 um of leads and underpass (-13 %) |

The 31 um of metal beyond the octagon is the leads.

The same script reproduces the known cases of *dapsize — design plan*. The
sets (8u 2.1u 60u 2), (5u 2.1u 50u 2) and (4u 2.1u 40u 3) draw 64, 64 and 72
vertices off the grid. The sets (10u 2.1u 100u 1) and (6u 3u 70u 2) draw 0
off the grid. The first of these draws a 180.02 um frame and 120 x 151 um of
metal, as stated there.

### 2.5 L, R and their sources (run P, `dapsize/firstcut.py`, and run S, `benches/sizing/spiral_ac.spice`)

The turns follow the modified Wheeler expression for an octagon,
L = 2.25 mu0 n^2 d_avg / (1 + 3.55 rho), from *Simple Accurate Expressions
for Planar Spiral Inductances*, Sec. II. With d_in = 45 um and
d_out = 65.22 um, d_avg = 55.11 um and rho = 0.1835, which gives
L_turns = 377.5 pH.

Each PCell lead runs from the pin to the inner turn over
30 + (nr - 1)(w + s) + w/2 = 38.1 um on TopMetal1 (t = 2 um), at 6.1 um
centre spacing. The two leads carry opposite currents, so their loop
inductance is 2 (L_self - M). The partial self-inductance of a bar and the
mutual inductance of two parallel filaments are taken from Grover's
straight-conductor formulas, as used in *Design of Planar Rectangular
Microelectronic Inductors*, Sec. II. This gives L_leads = 21.3 pH, which is
5.6 % of the turns. Leaving it at 0 H would put the band 2.8 % high. The leads
are included in `models/spiral.lib`, pin to pin.

The route from the spiral pin to the core drains is assumed to be 60 um long.
The pin sits on the frame edge, half the 125.24 um frame (62.6 um) from the
horizontal mirror axis, and the core row is centred on that axis. The route is
TopMetal2, 6 um wide, over a Metal1 ground 9.77 um below. As a microstrip
(*Equations for Microstrip Circuit Design*, Sec. 2) it has L' = 0.516 pH/um,
which gives L_route = 31.0 pH. Leaving the route out puts the band 3.8 % high.
VDD is taken as an AC ground at the p pin of each spiral, because it is a wide
strap with local decoupling, and it is counted as 0 pH.

The tank inductance is therefore L = 377.5 + 21.3 + 31.0 = 429.8 pH as
rounded here. Run P sums the unrounded parts to 429.7 pH, which is the value
used in Section 3.1. Note that the route is in no simulated netlist, because
the schematic has no route and Magic extracts no inductance. Every simulation
here therefore runs about 3.8 % above the silicon. The tuning range of
Section 3 is sized to cover the tt band both with and without the route.

The series resistance, pin to pin, is Rsh x squares x a first skin-effect
factor at 11.25 GHz, plus the vias. The skin factor is a stated model. The
current is taken to flow in a skin layer on both broad faces, so the factor is
x / (1 - e^-x) with x = t / 2 delta, after *Physical Modeling of Spiral
Inductors on Silicon*, Sec. II. The single-face form of that paper gives about
1.7 x more R. Side walls and proximity are not modelled.

The parts of the resistance at tt are listed in the table below. At tt,
delta_TM2 = 0.86 um.

| part | R_dc ohm | skin factor |
|---|---|---|
| TopMetal2 | 1.00 | 2.11 |
| TopMetal1 | 0.40 | 1.66 |
| TopVia2, 4 arrays x 1.1 / 4 | 1.10 | |
| total | 2.50 | |

With these skin factors, R_ac = 3.88 ohm, Q = 7.26 and Rp = 208.6 ohm.

The process numbers are taken from the *SG13G2 Process Specification* as
listed in the table below.

| section | parameters |
|---|---|
| Sec. 2.13 | RSTM2 7.5 / 11 / 14.5 mohm/sq, RSTM1 18 mohm/sq, RSBLK 50 ohm cm |
| Sec. 2.14 | RTV2 1.1 ohm |
| Sec. 2.16 | TTM2 3.0 um, TTM1 2.0 um, oxide under TopMetal2 TSTI + TILD0 + TMET1 + TILD1..4 + TMET2..5 + TILDTM1 + TTM1 + TILTM2 = 11.23 um |
| Sec. 1.1 | eps_r 4.1 |

The oxide capacitance is eps_ox x area / 11.23 um. This gives 5.87 fF for the
whole trace and 2.9 fF at each end.

### 2.6 SPICE model (run S)

The SPICE twin in `models/spiral.lib` gives the figures in the table below at
11.25 GHz (run S).

| corner | spiral_rsh | spiral_cscale | L_s pH | R_s ohm | L_eff pH (cox=1) | Q | Rp ohm |
|---|---|---|---|---|---|---|---|
| tt | 0.011 | 1.0 | 398.8 | 3.881 | 399.9 | 7.22 | 208.0 |
| ff | 0.0075 | 0.77 | 398.8 | 3.238 | 399.8 | 8.66 | 248.0 |
| ss | 0.0145 | 1.23 | 398.8 | 4.493 | 400.0 | 6.23 | 180.8 |

The Python and SPICE models agree. L is 398.8 pH in both, R is 3.881 ohm in
both, and Q is 7.219 against 7.219.

### 2.7 Estimates of the kit PCell

The estimates `lEstim` and `rEstim` of the kit PCell are fixed values for its
default geometry only (w=2u s=2.1u d=15.48u nr_r=1), and the PCell computes
nothing for other geometries. The model is compared with them at that
geometry in the table below (run P).

| quantity | PCell | model |
|---|---|---|
| L of the turns alone | 33.303 pH | 35.2 pH (+5.5 % on `lEstim`) |
| L with the leads | | 50.1 pH |
| R_dc | 577.7 mohm | 0.66 ohm (+14 % on `rEstim`) |

`lEstim` therefore appears to leave out the leads.

### 2.8 Model parameters without defaults (run N)

The model has no defaults for `spiral_rsh` and `spiral_cscale`. A deck without
them stops with `Undefined parameter [spiral_rsh]` and exit 1 (run N). The
same happens for `spiral_cscale`. With
`.param spiral_rsh=0.011 spiral_cscale=1` the deck runs (run S).

## 3. Tank C for f0 = 11.25 GHz

### 3.1 Required capacitance

The tank capacitance per output node follows from C = 1 / ((2 pi f0)^2 L), as
listed in the table below (run P).

| tank inductance | C per output node |
|---|---|
| with the route (L = 429.7 pH) | 465.7 fF |
| without the route (the schematic) | 501.9 fF |
| without the route and the leads | 530.2 fF |

### 3.2 Capacitance budget (runs V and A)

The capacitance at each output node at tt is made up of the parts in the
table below.

| part | VTUNE 0 | VTUNE 0.6 | VTUNE 1.2 | source |
|---|---|---|---|---|
| varactor (sg13_lv_pmos 28u/0.5u, 14 f) | 162.7 | 68.2 | 50.4 fF | run V, small signal at 11.25 GHz, quasi-static |
| core devices at the drain (M1 drain, M2 gate, M5 drain, M8 gate, Miller and quadrature shares) | 283.6 | 288.4 | 289.3 fF | Im(Y) of qvco_core at IP in the Q-lagging mode, less the varactor (run A) |
| fixed cap_cmim 6.1 x 6.1 um | 56.8 | 56.8 | 56.8 fF | 1.5 fF/um2 of area and 40 aF/um of edge (kit cap_typ, +-10 % at wcs and bcs) |
| spiral oxide at the output end | 2.9 | 2.9 | 2.9 fF | run P |
| next-stage load (bench) | 20 | 20 | 20 fF | *dapsize — design plan*, Section 1 |
| total | 526 | 436 | 419 fF | |

With 398.8 pH, the LC estimate gives 10.99 GHz at VTUNE 0 and 12.31 GHz at
VTUNE 1.2. With the route it gives 10.59 and 11.86 GHz. Note that the row of
spiral oxide is run P's first-cut figure. The spiral model at commit b7d7264
puts 13.24 fF at each end through its substrate network, about 7.0 fF in
effect at 11.86 GHz (*Review table of dapsize*, row SR-1). The 4.1 fF
more per output would lower the LC estimate by 0.4 % at VTUNE 0 and 0.5 %
at VTUNE 1.2 V (hand figures on the totals above).

### 3.3 Varactor (run V)

The varactor works in accumulation, so its C falls as VTUNE rises. Its C
against VTUNE in the quasi-static model is listed in the table below
(run V).

| corner | 0 V | 0.3 V | 0.6 V | 0.9 V | 1.2 V | Cmax/Cmin |
|---|---|---|---|---|---|---|
| tt | 162.7 | 118.3 | 68.2 | 54.9 | 50.4 fF | 3.23 |
| ff | 167.8 | 121.1 | 69.4 | 55.9 | 51.5 fF | 3.26 |
| ss | 158.0 | 115.7 | 67.1 | 53.9 | 49.4 fF | 3.20 |

Note that the varactor Q of the kit model (1400 to 4700) carries no gate or
well resistance. It is a model figure, not a silicon figure.

### 3.4 Split between varactor and fixed capacitor

The varactor is sized so that the tt band of 11.025 to 11.5125 GHz (44.1 to
46.05 GHz at the input) lies inside the large-signal tuning range in two
cases. These are the tank with the route, which is the silicon, and the tank
without it, which is every simulation. The schematic must therefore reach
f(0 V) <= 11.025 GHz and f(1.2 V) >= 11.5125 x 1.038 = 11.95 GHz, a ratio of
1.084. The cap_cmim supplies the rest of the tank C.

### 3.5 Free-running result (run F, quasi-static)

The free-running frequencies of the schematic with quasi-static devices are
listed in the table below (run F, window 20 to 30 ns). Section 11 gives them
with RF-form varactors.

| corner | f0 at VTUNE 0 | 0.6 | 1.2 V | span (input, x4) | estimate with route (/1.038) |
|---|---|---|---|---|---|
| tt | 10.821 | 11.862 | 12.108 GHz | 5.15 GHz | 10.42 to 11.66 GHz |
| ff | 10.768 | 11.811* | 12.062* GHz | 5.18 GHz | |
| ss | 10.851 | 11.874 | 12.117 GHz | 5.07 GHz | |

\* Not in quadrature (Section 8, finding 2).

At tt the schematic covers 43.3 to 48.4 GHz at the input, and the estimate
with the route covers 41.7 to 46.7 GHz. Both contain 44.1 to 46.05 GHz before
any lock half-width is added. The margins are -1.9 % at the low edge
(schematic) and +1.3 % at the high edge (with the route), which is thin
against the errors of the model.

The span exceeds 5 GHz at every corner, against the 1.95 GHz of the span row.
Most of the tuning lies between 0 and 0.6 V. KVCO is about 1.7 GHz/V there and
about 0.4 GHz/V above 0.6 V (run F). Note that this matters for the
buffer_offset row (15 MHz).

## 4. Start-up gm

### 4.1 Start-up condition

The coupling ratio is m = gm(M5)/gm(M1) = 0.5 (run A, operating point). It
shifts each tank by atan(m) = 26.6 deg off resonance, where
|Z| = Rp / sqrt(1 + m^2), so the effective loss of the tank rises by 1.118.
The total transconductance of the two pairs is gm_core sqrt(1 + m^2). It meets
the raised loss only because the share of the coupling pair is in quadrature.
The start-up condition of the quadrature mode is therefore
gm_core x Rp_tot >= 1, and the margin is gm_core / (1/Rp + gds1 + gds5).

### 4.2 Operating point at ss (run A)

The operating point at ss is listed in the table below (run A, `core_ac_ss`).

| quantity | value |
|---|---|
| VGS | 0.591 V |
| V(A) | 0.609 V |
| I_D(M1) | 0.455 mA |
| gm | 7.35 mS |
| gm/ID | 16.2 S/A |
| gds | 0.522 mS |
| gds(M5) | 0.261 mS |

### 4.3 Margin

With Rp(ss, 11.25 GHz) = 180.8 ohm (run S), the margin at ss is

margin(ss) = 7.35 / (5.53 + 0.52 + 0.26) = 1.16.

At 10.9 GHz (VTUNE 0) the spiral Rp is 171.5 ohm (run P) and the margin is
1.11.

The small-signal admittance of run A, quasi-static, gives the margins of the
Q-lagging mode in the table below. Im Y = 0 gives f_osc, which is shown in
brackets, and the margin is defined as in Section 4.1.

| corner | VTUNE 0 | 0.6 | 1.2 V |
|---|---|---|---|
| tt | 1.20 (10.84 GHz) | 1.40 (11.91) | 1.44 (12.15) |
| ff | 1.38 (10.80) | 1.61 (11.89) | 1.66 (12.13) |
| ss | 1.10 (10.85) | 1.29 (11.90) | 1.33 (12.14) |

At the seven points where run F stays in quadrature, the small-signal f_osc
is 0.04 to 0.40 % above the transient f0 of run F. At ff and VTUNE 0.6 and
1.2 V, where run F is out of quadrature, it is 0.71 and 0.57 % above.

A margin of 2 at ss would need gm_core >= 12.6 mS at 0.455 mA, which is
gm/ID = 28. This is close to the weak-inversion limit of `sg13_lv_nmos` at
l = 0.13 um. At the core's bias (VSB 0.61 V, VDS 0.59 V) the gm/ID tables
and their lookups (*gm/ID tables*, Sections 1 and 2) give that limit as
31.5 S/A at ss and 28.7 S/A at tt. At ss, gm/ID = 28 needs 0.53 uA/um, that
is about 850 um of core width at 0.455 mA. More core width also runs into
the C budget, because 1 um of core width with its coupling share adds about
2.9 fF at the node. The margin is therefore not reachable with this tank
(Section 8, finding 1).

## 5. Tail current and power

The tail mirror ratio is M9 : M10 = 28 : 1 by fingers. The tail is
56u/0.5u with 28 fingers of 2 um, and the mirror is 2u/0.5u with 1 finger.
M10 carries the 100 uA IBIAS. The RC of rppd 0.5 x 10 um (about 5.2 kohm) and
cmim 20 x 20 um (603 fF) has its corner at about 51 MHz. With the core at
V(A) = 0.61 to 0.71 V, the VDS of M9 sits close to that of M10 (VGS = 0.63 to
0.74 V).

The tail current and power at each corner are listed in the table below.

| corner | V(A) V | VGS(M10) V | I_tail mA (ratio) | DC power mW (run A) | free-running power mW, VTUNE 0 / 0.6 / 1.2 (run F) |
|---|---|---|---|---|---|
| tt | 0.658 | 0.681 | 2.787 (27.87) | 3.464 | 3.476 / 3.488 / 3.491 |
| ff | 0.705 | 0.628 | 2.845 (28.45) | 3.534 | 3.557 / 3.569 / 3.573 |
| ss | 0.609 | 0.737 | 2.729 (27.29) | 3.395 | 3.401 / 3.412 / 3.415 |

All powers include the IBIAS branch (1.2 V x 100 uA). The worst case is
3.573 mW at ff and VTUNE 1.2, which is 2.4 % below 3.66 mW. A ratio of 28 is
the most current that leaves this margin. Both swing and gm are therefore
limited by the current.

## 6. Input match L5 and C1 (first cut)

With the outputs AC-grounded, node A presents Z_A = 2.50 - j6.39 ohm at
45 GHz (run A, tt). In parallel form this is 480 fF with 53.2 mS, which is
the 1/gm of the eight sources in parallel with their junction and gate
capacitance. At ff Z_A is 2.53 - j6.34 ohm, and at ss it is 2.45 - j6.32 ohm.

Two series elements cannot match 50 ohm to 2.5 ohm. The first cut therefore
sets series resonance, which maximises the injected current. The two elements
are listed in the table below.

| element | device | value |
|---|---|---|
| L5 | `inductor2` w=2u s=2.1u d=15.48u nr_r=1 (the PCell default), frame 79.50 um, on grid (run G) | model L 50.1 pH (run S), X = 14.18 ohm at 45 GHz |
| C1 (a DC block) | cap_cmim 17.35 x 17.35 um | X_C1 = 14.18 - 6.39 = 7.79 ohm, so C1 = 454 fF |

With 0 dBm available (0.632 V open-circuit amplitude behind 50 ohm) at tt,
run A gives Z_in = 3.97 + j0.06 ohm and |Gamma| = 0.85. The current into
RFIN has an amplitude of 11.7 mA, and node A sees 80 mV. At ff and ss the
current is 11.8 and 11.7 mA.

A real match needs a shunt element, which is a later topology choice. Note
that the model R of L5 uses the skin factor of 11.25 GHz, which is low at
45 GHz.

## 7. Values written

The devices of the core are written to `cells/qvco_core/sizing.json` as
listed in the table below.

| group | model | w um | l um | ng | finger um |
|---|---|---|---|---|---|
| core M1..M4 | sg13_lv_nmos | 100 | 0.13 | 40 | 2.5 |
| coupling M5..M8 | sg13_lv_nmos | 50 | 0.13 | 20 | 2.5 |
| tail M9 | sg13_lv_nmos | 56 | 0.5 | 28 | 2.0 |
| mirror M10 | sg13_lv_nmos | 2 | 0.5 | 1 | 2.0 |
| varactor Mv1..Mv4 | sg13_lv_pmos | 28 | 0.5 | 14 | 2.0 |
| bias_r | rppd | 0.5 | 10 | | unchanged |
| bias_c | cap_cmim | 20 | 20 | | unchanged |
| dummies | 1 NMOS and 1 PMOS per end | | | | unchanged |

The dummies are rendered as one finger of their row, that is NMOS 2.5u/0.13u
and PMOS 2u/0.5u.

The tank, the match and the bias current are written to
`cells/ilfd_core/sizing.json` as listed in the table below.

| key | value |
|---|---|
| tank_l | `inductor2` w=4 s=2.1 d=45 nr_r=2 |
| tank_c | cap_cmim 6.1 x 6.1 |
| match_l | `inductor2` w=2 s=2.1 d=15.48 nr_r=1 |
| match_c | cap_cmim 17.35 x 17.35 |
| ibias | 100 uA |

The netlists were re-rendered with `netlist.write_all()`.

## 8. Findings

The first cut leaves the following findings.

1. The tank is too lossy for the rows. A 126 um frame allows `inductor2` only
   about Rp = 209 ohm at tt (181 ohm at ss) at 11.25 GHz (run P). The
   current-limited swing is (4/pi) (I_tail/2) Rp / (1 + m). At
   I_tail = 2.79 mA and m = 0.5 this is 0.25 V at Rp = 209 ohm. Run F agrees,
   with the quasi-static free-running swing listed in the table below.

   | corner | VTUNE 0 | 0.6 | 1.2 V |
   |---|---|---|---|
   | tt | 0.200 | 0.275 | 0.294 V |
   | ss | 0.144 | 0.225 | 0.242 V |

   The startup_swing row fails at every tt point, at ff for VTUNE 0
   (0.277 V) and at every ss point. At ff the points at 0.6 and 1.2 V are out
   of quadrature. The gm margin at ss is 1.16 by hand at 11.25 GHz
   (Section 4.3) and 1.10 to 1.33 in run A, against 2. About 1.9 x the Rp at
   ss would be needed, that is >= 346 ohm for a margin of 2 with the present
   gm. Each of the options below is a decision for
   *dapsize — design plan*.

   - (a) Two centre-tapped `inductor3`, one per VCO, which the plan allows.
     Each frame may then be about 250 um tall. A rough Wheeler estimate for
     2 turns with w = 10 um and 190 um outer diameter gives about 1.3 nH
     differential and a Q of 20 or more. This estimate is rough and is not
     modelled here. The option changes the `tank_l` key and the C budget of
     the core, so the core sizes would change. The I-Q coupling of two
     side-by-side differential spirals must then be modelled.
   - (b) Let the 30 um frames of neighbouring spirals overlap, with the
     metal at least 30 um apart, if the kit rules allow it. This was not
     checked here. The spiral w=6u s=2.1u d=60u nr_r=2 (on grid, 88.22 um of
     metal, 148.24 um frame) then fits a 126 um pitch with 37.8 um between
     metals. It gives Rp 476 ohm at tt and 382 ohm at ss (run P), about
     2.2 x.
   - (c) Core sizing within 3.66 mW cannot close any of this.

2. Quadrature mode selection. The designed sign in these runs is Q lagging I
   by 90 deg (`phase_q_deg` = 270 in run F). The two quadrature modes both
   have a small-signal margin > 1. These are Q lagging, above the tank
   resonance, and Q leading, below it. The lagging mode is favoured only
   because the series R of the spiral makes Rp grow as f^2. The table below
   gives, for each run, the margin of the wrong mode, which is the Q-leading
   one, and the result. The margins are given for VTUNE 0 / 0.6 / 1.2 V.

   | run | wrong-mode margin (run A at m = 0.5) | result (run F at m = 0.5) |
   |---|---|---|
   | tt, m = 0.5 | 0.96 / 1.10 / 1.13 | stable at 270 deg |
   | ss, m = 0.5 | 0.87 / 1.00 / 1.03 | stable at 270 deg |
   | ff, m = 0.5 | 1.11 / 1.27 / 1.31 | stable at VTUNE 0, and the phase wanders at 0.6 and 1.2 V (256 and 194 deg in the window) |
   | tt, m = 0.4 | 1.28 (0.6 V), 1.32 (1.2 V)* | stable at 0.6 V, and wobbles by +-3 deg at 1.2 V |
   | tt, m = 0.3 | not computed | wanders at VTUNE >= 0.6 V |
   | ff, m = 0.75 | 0.94 / 1.07 / 1.10* | stable, but swing drops to 0.12 to 0.29 V and ss VTUNE 0 does not start in 30 ns |

   The rows at m = 0.5 are runs A and F as committed, re-run at commit
   b7d7264. Before the fringe term of commit 122d334 run A gave
   1.12 / 1.29 / 1.33 at ff, and run F 276 and 187 deg. The rows at m = 0.4,
   0.3 and 0.75 are scratch runs of the decks of runs A and F, and of a 60 ns
   phase check, with the coupling width changed. No deck of these scratch
   runs is committed, so their figures cannot be repeated from Section 9.
   Every row of the table is quasi-static.

   \* These scratch margins were taken before the 20 fF load was added to
   run A, and they read about 0.04 high. They were also taken before the
   fringe term of commit 122d334, which lowers the margins of run A by 0.01
   to 0.03.

   Quadrature held where the small-signal margin of the wrong mode was below
   about 1.25. This empirical rule conflicts with a margin of >= 2 for the
   wanted mode at ss. A larger Rp makes the conflict worse, because mode
   discrimination falls with Q. The quadrature model
   (*dapsize — design plan*, Section 3.5) and the start-up rule therefore
   need a mode-discrimination term. The usual remedy is a phase shift in the
   coupling path, which is a topology change.

3. The resistor of the tail mirror (`rppd`, body on VSS) prints an OSDI
   `vmax` warning at ss, because its terminal sits 0.74 V above the body.
   This is a validity warning, not an error.

4. The route inductance (31 pH, 3.8 % in f) is in no simulated netlist.
   Unless the benches and the extraction carry it, the band checks judge a
   circuit 3.8 % faster than the silicon. The project's own extraction must
   therefore add it. Case 1 of the second review in
   *Design review of the dapsize plan* raises the same point. Its run
   `route_l_tt` (*Review table of dapsize*, row SR-1) gives -3.55 % on the
   spiral model before commit 122d334 and -3.47 % at commit b7d7264.

## 9. Runs and commands

The run directory is prepared once, from the checkout root:

```
mkdir -p build/sizing/run && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/run/
```

Every ngspice run is single-threaded (`set num_threads=1` in each deck) and is
started in `build/sizing/run` with `PDK=ihp-sg13g2`. The runs and their
commands are listed in the table below.

| run | deck / script | command (in build/sizing/run unless said) |
|---|---|---|
| G | benches/sizing/spiral_grid.py | `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cases="4u 2.1u 45u 2;2u 2.1u 15.48u 1" -r ../../../benches/sizing/spiral_grid.py` (the candidate table with the nine sets of `CANDIDATES` in dapsize/firstcut.py, and the cases of *dapsize — design plan* in the same way) |
| P | dapsize/firstcut.py | `.venv/bin/python -m dapsize.firstcut`, from the checkout root |
| S | benches/sizing/spiral_ac.spice | `PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/spiral_ac.spice` |
| N | spiral_ac.spice without the param line | `sed -e '/^\.param spiral_rsh/d' -e 's#\.\./\.\./models#../../../models#' ../../../benches/sizing/spiral_ac.spice > noparam.spice && ngspice -b noparam.spice` (exit 1, `Undefined parameter [spiral_rsh]`) |
| V | benches/sizing/varactor_cv_{tt,ff,ss}.spice | `PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/varactor_cv_tt.spice` (and ff, ss) |
| A | benches/sizing/core_ac_{tt,ff,ss}.spice (body core_ac.cir) | `PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/core_ac_tt.spice` (and ff, ss) |
| F | benches/sizing/free_tran_{tt,ff,ss}.spice (body free_tran.cir) | `PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/free_tran_tt.spice` (and ff and ss, about 22 s each) |

The decks include the rendered `cells/ilfd_core/ilfd_core.spice` and
`models/spiral.lib` by relative path, and the kit models through the
`.spiceinit` sourcepath. The corner sections are `mos_tt/ff/ss`,
`cap_typ/bcs/wcs` and `res_typ/bcs/wcs`, and the spiral parameters come from
the locked limits.

## 10. After the first layout

The drawn `qvco_core` (commit a6362b0) adds 46.4 to 48.4 fF of wiring at each
output. These are the totals of signoff's extraction printed by
`python -m dapsize.layout.iq_coupling`. With this wiring, the budget run of
*Simulation budget* (`make budget`, tt, VTUNE 0.6 V, the schematic tank)
gives f0 = 11.003 GHz and a swing of 0.214 V, against 11.933 GHz and 0.285 V
on the schematic. The frequency is 7.8 % lower, which is more than the 1.3 %
margin at the high band edge in Section 3.5. The split between varactor and
fixed capacitor is therefore re-made on the capacitance of the layout in
step 6 of the order of work, re-sizing on the chosen tank
(*dapsize — design plan*, Section 11). This first cut is not re-sized here.
All figures of this section are quasi-static.

## 11. First sizing with RF-form varactors

### 11.1 Circuit and runs

The figures of this section come from the first sizing with its four
varactors XMV1 to XMV4 in the kit's RF form (rfmode=1), the model of the
kit's RF MOS cells. The core, coupling, tail, mirror and dummy devices stay
in the quasi-static form (rfmode=0), and every device keeps the kit's default
pre_layout=1. The varactor is drawn as a plain device and not as the kit's RF
cell, so this is a what-if of the varactor's model and not a figure of the
drawn cell (*dapsize — design plan*, Section 3, Device models, rules 3
and 4). Nothing was re-sized.

`benches/review/rf_varactors.py` renders `cells/ilfd_core/ilfd_core.spice`
from a copy of the sizing whose varactor is drawn as the kit's RF cell
(`"drawn_as": "rfpmos"`), which writes rfmode=1 on the four varactor lines
and changes nothing else, into `build/review/rf_varactors/`. The runs were
made on a copy written by text edit of the same four lines at commit
0a76045, and the two copies differ only in their first line. The two runs of the
next table hold the free bench deck `benches/free.sp` as committed, with the
tt kit corner, VDD 1.2 V, 27 C and the tt spiral parameters that signoff
supplies to it (*Free and quad benches*, Section 2). Their figures are those
of `python -m dapsize.measure free` on their records, at commit 0a76045.

| run | deck | netlist | varactor model |
|---|---|---|---|
| `free_rf_tt` | benches/review/free_rf_tt.spice | the copy with rfmode=1 on XMV1 to XMV4 | RF form |
| `free_qs_tt` | benches/review/free_qs_tt.spice | cells/ilfd_core/ilfd_core.spice | quasi-static |

The runs are made from the checkout root with the following commands:

```
.venv/bin/python benches/review/rf_varactors.py
for run in free_rf_tt free_qs_tt; do
  mkdir -p build/review/$run
  cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/$run/
  ( cd build/review/$run && PDK=ihp-sg13g2 ngspice -b ../../../benches/review/$run.spice > run.log )
  .venv/bin/python -m dapsize.measure free build/review/$run
done
```

Run `free_qs_tt` gives the figures of
`signoff sim signoff/ilfd.toml free --corner tt`, run at commit 0a76045, to the digits
shown in the next section, so the review deck is the free bench.

### 11.2 Free-running result

The free bench's figures at tt are listed in the next table. The swing is
the lesser of the half peak-to-peak values of the differential I and Q over
25 to 30 ns, and the figures at 0.6 V come from the ramp (*Free and quad
benches*, Section 2.3).

| figure | quasi-static (`free_qs_tt`) | RF-form varactors (`free_rf_tt`) |
|---|---|---|
| f0 at VTUNE 0, designed start, GHz | 10.821 | 12.536 |
| f0 at VTUNE 0.6 V, ramp, GHz | 11.860 | 12.478 |
| f0 at VTUNE 1.2 V, designed static start, GHz | 12.108 | 12.416 |
| KVCO at 0.6 V, MHz/V | +1125 | -117 |
| cycles rising / falling on the ramp | 465 / 0 | 0 / 497 |
| swing at VTUNE 0, designed / other start, V | 0.200 / 0.200 | 0.248 / 0.248 |
| swing at VTUNE 0.6 V, ramp, V | 0.279 | 0.246 |
| swing at VTUNE 1.2 V, designed / other start, V | 0.294 / 0.296 | 0.244 / 0.244 |
| all starts settled to the designed sequence | yes | yes |
| `free.swing_v`, V (at least 0.3) | 0.200 | 0.244 |
| `free.power_mw`, mW (at most 3.66) | 3.49 | 3.48 |

With RF-form varactors the first sizing tunes over 0.12 GHz (0.48 GHz at
the input) with the wrong sign. Its whole range lies above the tt band of
11.025 to 11.5125 GHz, so the lock_low_edge and lock_range_tuned rows
cannot be met, and startup_swing is missed at every VTUNE. The budget deck
with RF-form varactors gives the same f0 within 1 MHz at each VTUNE
(*Simulation budget*, Section 7).

### 11.3 Meaning for the tank

Scaled by the square of the f0 ratio on the totals of Section 3.2, the RF
form removes about 134 fF of the varactor's 163 fF at VTUNE 0 and 21 fF of
its 50 fF at 1.2 V (hand figures). The varactor therefore keeps about 29 to
30 fF at both ends. This agrees with the reading of
*dapsize — design plan*, Section 3, Device models, rule 4, that its
accumulation charge, which reaches the gate only through the n-well, does
not follow at 11 GHz.

The current-limited swing follows the tank's Rp. At VTUNE 0 it rises by 24 %
with the higher f0, since the spiral's Rp grows as f0 squared (34 % for the
spiral alone). At 1.2 V it falls by 17 % at a 2.5 % higher f0, where the
spiral alone would raise it by 5 %, so the varactor in the RF form adds loss
to the tank that the quasi-static form does not show.
