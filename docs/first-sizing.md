# First hand sizing of the divider (first cut)

This is the first hand sizing of `ilfd_core` / `qvco_core`, made before the predictor
of Section 3 of the plan exists. Each number names the formula or the run that made it.
Runs are committed decks under `benches/sizing/` and the commands in the last section.
Everything here is a first cut. The spiral model is a stated model, not a field
solution, and the transistor figures are schematic simulations only.

**Result in one paragraph.** The sizing below meets the tuning band at tt, the tuning
span at every corner, and the power limit at every corner. Quadrature holds at tt and
ss. It does **not** meet two rows: start-up gm margin at ss is 1.12 to 1.16 (the plan asks for
>= 2), and the free-running swing is 0.16 to 0.30 V (the spec asks for >= 0.3 V). It
also loses quadrature at ff for VTUNE >= 0.6 V. All three come from the tank. An
`inductor2` whose 30 um frame fits the 126 um pitch of the 2 x 2 grid has Rp of only
about 210 ohm at 11.25 GHz (Q 7.2). No core sizing within 3.66 mW makes up for that.
See "Findings" for the numbers and the options. They need a decision by the plan, not
a sizing change.

## 1. Tank spiral

### Geometry (kit PCell, SG13_dev `inductor2`)

From the kit's `inductor2` PCell code:
- `d` is the **inner** diameter, measured flat to flat. The PCell raises `d` to its
  least value dmin(w, s, nr_r).
- `nr_r` counts full turns. The first turn is the innermost, and each outer turn adds
  2 (w + s) + 20 nm to the diameter, so d_out = d + 2 nr w + 2 (nr - 1) s.
- For `nr_r` >= 2 the leads are TopMetal1, each joined to the inner turn by a TopVia2
  array of nv x nv vias, with nv = round((w + 0.06)/1.96 - 0.5). Each crossing has a
  TopMetal1 underpass with an array at both ends.
- The keep-out frame (IND marker) is d + 2 nr (w + s + 0.01) - 2 s + 60 um, that is
  d_out + 60.

The frame limit comes from the 2 x 2 grid of square pitch in the 252 um core height:
126 um. So d_out <= 66 um, and with it:
- `nr_r` = 3 does not fit (dmin alone is 58.6 um at w = 3 um).
- `nr_r` = 2 allows w <= 4.2 um at s = 2.1 um.
- w < 3.86 um gets only one via per array. At 1.1 ohm per TopVia2 and 4 arrays in
  series, that adds 4.4 ohm.

Candidates (all drawn and on the 5 nm grid; L and R from `dapsize/firstcut.py` at
11.25 GHz, tt; Rp = (wL)^2/R + R; ss_Rp at 10.9 GHz with the ss `spiral_rsh`):

| w um | s um | d um | nr_r | frame um (drawn) | L pH (leads incl.) | R_ac ohm | Q | Rp ohm | ss_Rp ohm |
|---|---|---|---|---|---|---|---|---|---|
| **4** | **2.1** | **45** | **2** | **125.24** | **398.8** | **3.88** | **7.26** | **208.6** | **171.5** |
| 4.2 | 2.1 | 44 | 2 | 125.04 | 387.4 | 3.73 | 7.33 | 204.5 | 168.5 |
| 3.5 | 2.1 | 47 | 2 | 125.24 | 423.6 | 7.60 | 3.94 | 125.6 | 110.0 |
| 3 | 2.1 | 49 | 2 | 125.24 | 450.1 | 8.16 | 3.90 | 132.3 | 115.2 |
| 6 | 2.1 | 54 | 1 | 126.02 | 141.4 | 1.02 | 9.75 | 98.5 | 77.3 |
| 8 | 2.1 | 50 | 1 | 126.02 | 126.6 | 0.76 | 11.85 | 106.8 | 83.7 |
| 6 | 2.1 | 60 | 2 | 148.24 (too big) | 522.6 | 2.88 | 12.81 | 476.1 | 381.9 |
| 6 | 3 | 70 | 2 | 160.04 (too big) | 615.5 | 3.18 | 13.69 | 598.6 | 478.9 |

**Chosen tank spiral: `inductor2` w=4u s=2.1u d=45u nr_r=2.** It has the largest Rp
whose frame fits.

Drawn figures (run G, `benches/sizing/spiral_grid.py`):
- off-grid vertices: 0 of 256, on every layer;
- frame (IND bbox): 125.24 x 125.24 um;
- metal: 65.22 x 96.22 um. The 31 um beyond the octagon is the leads.
- TopMetal2 area 1425.66 um2, i.e. 356.4 um of trace at w = 4 um. The model's turn
  length is 365.2 um (+2.5 %).
- TopMetal1 area 408.90 um2, i.e. 102.2 um. The model's leads plus underpass are
  88.8 um (-13 %).

The same script reproduces the plan's known cases:
- off-grid: 64, 64 and 72 vertices for (8u 2.1u 60u 2), (5u 2.1u 50u 2) and
  (4u 2.1u 40u 3);
- on-grid: 0 for (10u 2.1u 100u 1) and (6u 3u 70u 2). The first draws a 180.02 um
  frame and 120 x 151 um of metal, as the plan says.

### L, R and their sources (run P: `dapsize/firstcut.py`; run S: `benches/sizing/spiral_ac.spice`)

Turns: the modified Wheeler expression for an octagon (*Simple Accurate Expressions for
Planar Spiral Inductances*, Sec. II), L = 2.25 mu0 n^2 d_avg / (1 + 3.55 rho).
- d_in = 45, d_out = 65.22 um, so d_avg = 55.11 um and rho = 0.1835.
- **L_turns = 377.5 pH.**

PCell leads: a pin-to-inner-turn run of 30 + (nr - 1)(w + s) + w/2 = 38.1 um each, on
TopMetal1 (t = 2 um), at 6.1 um centre spacing. The two leads carry opposite currents,
so their loop inductance is 2 (L_self - M). The partial self-inductance of a bar and
the mutual inductance of two parallel filaments are Grover's straight-conductor
formulas, as in *Design of Planar Rectangular Microelectronic Inductors*, Sec. II.
- **L_leads = 21.3 pH.** This is 5.6 % of the turns, and leaving it at 0 H would put
  the band **2.8 % high**.
- It is inside `models/spiral.lib`, pin to pin.

Route from the spiral pin to the core drains, assumed:
- 60 um. The pin sits on the frame edge, half a pitch (62.6 um) from the horizontal
  mirror axis, and the core row is centred on that axis.
- TopMetal2, 6 um wide, over a Metal1 ground 9.77 um below. As a microstrip
  (*Equations for Microstrip Circuit Design*, Sec. 2), L' = 0.516 pH/um.
- **L_route = 31.0 pH.** Leaving it out puts the band **3.8 % high**.
- VDD is taken as an AC ground at each spiral's p pin: a wide strap with local
  decoupling, counted as 0 pH.

**Tank L = 377.5 + 21.3 + 31.0 = 429.7 pH.**
- The route is **not** in any simulated netlist. The schematic has no route, and Magic
  extracts no inductance. So every simulation here runs about 3.8 % above the
  silicon. The tuning range below is sized to cover the tt band both with and
  without the route.

Series R, pin to pin: Rsh x squares x a first skin-effect factor at 11.25 GHz, plus the
vias.
- The skin factor is stated as such. Current flows in a skin layer on both broad
  faces, factor = x / (1 - e^-x) with x = t / 2 delta, after *Physical Modeling of
  Spiral Inductors on Silicon*, Sec. II. That paper's single-face form gives about
  1.7 x more R. Side walls and proximity are not modelled.
- tt: delta_TM2 = 0.86 um, factor 2.11 (TopMetal2) and 1.66 (TopMetal1).
- R_dc = 2.50 ohm: TopMetal2 1.00, TopMetal1 0.40, TopVia2 4 arrays x 1.1 / 4 = 1.10.
- **R_ac = 3.88 ohm, Q = 7.26, Rp = 208.6 ohm.**

Process numbers, all from the *SG13G2 Process Specification*:
- Sec. 2.13: RSTM2 7.5 / 11 / 14.5 mohm/sq, RSTM1 18 mohm/sq, RSBLK 50 ohm cm.
- Sec. 2.14: RTV2 1.1 ohm.
- Sec. 2.16: TTM2 3.0 um, TTM1 2.0 um. The oxide under TopMetal2 is TSTI + TILD0 +
  TMET1 + TILD1..4 + TMET2..5 + TILDTM1 + TTM1 + TILTM2 = 11.23 um.
- Sec. 1.1: eps_r 4.1.

Oxide C: eps_ox x area / 11.23 um = 5.87 fF for the whole trace, 2.9 fF at each end.

SPICE twin (run S, `models/spiral.lib`, 11.25 GHz):

| corner | spiral_rsh | spiral_cscale | L_s pH | R_s ohm | L_eff pH (cox=1) | Q | Rp ohm |
|---|---|---|---|---|---|---|---|
| tt | 0.011 | 1.0 | 398.8 | 3.881 | 399.9 | 7.22 | 208.0 |
| ff | 0.0075 | 0.77 | 398.8 | 3.238 | 399.8 | 8.66 | 248.0 |
| ss | 0.0145 | 1.23 | 398.8 | 4.493 | 400.0 | 6.23 | 180.8 |

Python and SPICE agree: L 398.8 pH in both, R 3.881 ohm in both, Q 7.219 against
7.219.

The kit PCell's own estimates: `lEstim` and `rEstim` are fixed values for its default
geometry only (w=2u s=2.1u d=15.48u nr_r=1: 33.303 pH, 577.7 mohm). The PCell computes
nothing for other geometries. At that default geometry the model gives:
- turns alone 35.2 pH (+5.5 % on `lEstim`);
- 50.1 pH with the leads;
- R_dc 0.66 ohm (+14 % on `rEstim`).

So `lEstim` appears to leave out the leads.

The model has no defaults for `spiral_rsh` / `spiral_cscale` (run N below):
- A deck without them stops with `Undefined parameter [spiral_rsh]`, exit 1. The same
  happens for `spiral_cscale`.
- With `.param spiral_rsh=0.011 spiral_cscale=1` it runs (run S).

## 2. Tank C for f0 = 11.25 GHz

C = 1 / ((2 pi f0)^2 L) (run P):
- **465.7 fF per output node** with the route (L = 429.7 pH);
- 501.9 fF without the route (the schematic);
- 530.2 fF if the leads were left out too.

Where it comes from, per output node, tt (runs V and A):

| part | VTUNE 0 | VTUNE 0.6 | VTUNE 1.2 | source |
|---|---|---|---|---|
| varactor (sg13_lv_pmos 28u/0.5u, 14 f) | 162.7 | 68.2 | 50.4 fF | run V, small signal at 11.25 GHz |
| core devices at the drain (M1 drain, M2 gate, M5 drain, M8 gate, Miller and quadrature shares) | 284.8 | 289.7 | 290.7 fF | run A: Im(Y) of qvco_core at IP in the Q-lagging mode, less the varactor |
| fixed cap_cmim 6.1 x 6.1 um | 56.8 | 56.8 | 56.8 fF | 1.5 fF/um2 area + 40 aF/um edge (kit cap_typ; +-10 % at wcs/bcs) |
| spiral oxide at the output end | 2.9 | 2.9 | 2.9 fF | run P |
| next-stage load (bench) | 20 | 20 | 20 fF | plan, Section 1 |
| total | 527 | 438 | 421 fF | |

The LC estimate with 398.8 pH gives 10.98 GHz at VTUNE 0 and 12.28 GHz at VTUNE 1.2.
With the route, 10.57 and 11.84 GHz.

Varactor C against VTUNE (run V; accumulation: C falls as VTUNE rises):

| corner | 0 V | 0.3 V | 0.6 V | 0.9 V | 1.2 V | Cmax/Cmin |
|---|---|---|---|---|---|---|
| tt | 162.7 | 118.3 | 68.2 | 54.9 | 50.4 fF | 3.23 |
| ff | 167.8 | 121.1 | 69.4 | 55.9 | 51.5 fF | 3.26 |
| ss | 158.0 | 115.7 | 67.1 | 53.9 | 49.4 fF | 3.20 |

The kit model's varactor Q (1400 to 4700) carries no gate or well resistance. It is a
model figure, not silicon.

**Varactor / fixed split.** The varactor is sized so that the tt band 11.025 to
11.5125 GHz (44.1 to 46.05 GHz at the input) lies inside the large-signal tuning range
in two cases: with the route (the silicon) and without it (every simulation). That
needs f(0 V) <= 11.025 GHz and f(1.2 V) >= 11.5125 x 1.038 = 11.95 GHz in the
schematic, a ratio of 1.084. The rest of the tank C is the cap_cmim.

Free-running result (run F, schematic, window 20 to 30 ns):

| corner | f0 at VTUNE 0 | 0.6 | 1.2 V | span (input, x4) | estimate with route (/1.038) |
|---|---|---|---|---|---|
| tt | 10.874 | 11.931 | 12.182 GHz | 5.23 GHz | 10.48 to 11.74 GHz |
| ff | 10.814 | 11.865* | 12.102* GHz | 5.15 GHz | |
| ss | 10.911 | 11.951 | 12.200 GHz | 5.16 GHz | |

(\* not in quadrature; see Findings.)

- At tt the schematic covers 43.5 to 48.7 GHz at the input, and the route estimate
  41.9 to 46.9 GHz. Both contain 44.1 to 46.05 GHz before any lock half-width is
  added.
- The margins are -1.4 % at the low edge (schematic) and +1.9 % at the high edge (with
  the route). That is thin against the model's errors.
- The span is above 5 GHz at every corner, against the 1.95 GHz row.
- Most of the tuning is between 0 and 0.6 V: KVCO is about 1.8 GHz/V there and about
  0.4 GHz/V above 0.6 V (run F). This matters for the buffer_offset row (15 MHz).

## 3. Start-up gm (ss)

Start-up condition for the quadrature mode:
- The coupling ratio is m = gm(M5)/gm(M1) = 0.5 (run A, op). It shifts each tank by
  atan(m) = 26.6 deg off resonance.
- There |Z| = Rp / sqrt(1 + m^2), so the tank's effective loss rises by 1.118.
- The total transconductance of the two pairs is gm_core sqrt(1 + m^2). It meets that
  raised loss only because the coupling pair's share is in quadrature.
- So the condition is gm_core x Rp_tot >= 1. The margin is
  gm_core / (1/Rp + gds1 + gds5).

The ss operating point (run A, `core_ac_ss`):
- VGS = 0.591 V, V(A) = 0.609 V;
- I_D(M1) = 0.455 mA, gm = 7.35 mS, gm/ID = 16.2 S/A, gds = 0.522 mS;
- gds(M5) = 0.261 mS.

With Rp(ss, 11.25 GHz) = 180.8 ohm (run S):

**margin(ss) = 7.35 / (5.53 + 0.52 + 0.26) = 1.16.** At 10.9 GHz (VTUNE 0) the spiral
Rp is 171.5 ohm and the margin 1.11.

The small-signal admittance of run A (Im Y = 0 gives f_osc, margin as above) gives the
following margins in the Q-lagging mode:

| corner | VTUNE 0 | 0.6 | 1.2 V |
|---|---|---|---|
| tt | 1.22 (10.89 GHz) | 1.42 (11.98) | 1.47 (12.22) |
| ff | 1.40 (10.84) | 1.64 (11.96) | 1.69 (12.20) |
| ss | 1.12 (10.92) | 1.31 (11.98) | 1.36 (12.22) |

The small-signal f_osc (in brackets) is within 0.4 % of the transient f0 of run F.

Margin 2 at ss would need gm_core >= 12.6 mS at 0.455 mA, i.e. gm/ID = 28. That is at
or beyond the weak-inversion limit of `sg13_lv_nmos` at l = 0.13 um (28.8 S/A at
I_D = 3 nA/um, from a scan). More core width also runs into the C budget: 1 um of core
width, with its coupling share, adds about 2.9 fF at the node. **Not reachable with this tank** (Findings).

## 4. Tail current and power

Mirror:
- M9 : M10 = 28 : 1 by fingers: tail 56u/0.5u with 28 fingers of 2 um; mirror
  2u/0.5u, 1 finger.
- M10 carries the 100 uA IBIAS. The rppd/cmim RC (rppd 0.5 x 10 um, about 5.2 kohm;
  cmim 20 x 20 um, 603 fF) corners at about 51 MHz.
- With the core at V(A) = 0.61 to 0.71 V, M9's VDS sits close to M10's (VGS =
  0.63 to 0.74 V).

| corner | V(A) V | VGS(M10) V | I_tail mA (ratio) | DC power mW (run A) | free-running power mW, VTUNE 0 / 0.6 / 1.2 (run F) |
|---|---|---|---|---|---|
| tt | 0.658 | 0.681 | 2.787 (27.87) | 3.464 | 3.477 / 3.489 / 3.492 |
| ff | 0.705 | 0.628 | 2.845 (28.45) | 3.534 | 3.558 / 3.572 / 3.573 |
| ss | 0.609 | 0.737 | 2.729 (27.29) | 3.395 | 3.402 / 3.414 / 3.417 |

All powers include the IBIAS branch (1.2 V x 100 uA). The worst is 3.573 mW at ff,
VTUNE 1.2: 2.4 % below 3.66 mW. A ratio of 28 is the most current that leaves that
margin. Both swing and gm are limited by current here.

## 5. Input match L5 / C1 (first cut)

Node A at 45 GHz, with the outputs AC-grounded (run A, tt): Z_A = 2.50 - j6.39 ohm. In
parallel form that is 480 fF with 53.2 mS, the eight sources' 1/gm in parallel with
their junction and gate capacitance. ff: 2.53 - j6.34; ss: 2.45 - j6.32 ohm.

Two series elements cannot match 50 ohm to 2.5 ohm. The first cut therefore sets
**series resonance**, which maximises the injected current:
- L5 = `inductor2` w=2u s=2.1u d=15.48u nr_r=1 (the PCell default). Frame 79.50 um,
  on grid (run G). Model L 50.1 pH (run S), X = 14.18 ohm at 45 GHz.
- X_C1 = 14.18 - 6.39 = 7.80 ohm, so **C1 = 453 fF: cap_cmim 17.35 x 17.35 um** (a DC
  block).

Run A, 0 dBm available (0.632 V open-circuit amplitude behind 50 ohm), tt:
- Z_in = 3.95 + j0.01 ohm, |Gamma| = 0.85;
- 11.7 mA amplitude into RFIN, 80 mV at node A.
- ff and ss give 11.8 and 11.7 mA.

A real match needs a shunt element, which is a later topology choice. L5's model R uses
the 11.25 GHz skin factor, which is low at 45 GHz.

## 6. Values written

`cells/qvco_core/sizing.json`:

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

The dummies are rendered as one finger of their row: NMOS 2.5u/0.13u, PMOS 2u/0.5u.

`cells/ilfd_core/sizing.json`:
- tank_l `inductor2` w=4 s=2.1 d=45 nr_r=2;
- tank_c cap_cmim 6.1 x 6.1;
- match_l `inductor2` w=2 s=2.1 d=15.48 nr_r=1;
- match_c cap_cmim 17.35 x 17.35;
- ibias 100 uA.

The netlists were re-rendered with `netlist.write_all()`.

## 7. Findings (for the plan)

1. **The tank is too lossy for the rows.** A 126 um frame allows `inductor2` only about
   Rp = 209 ohm at tt (181 ohm at ss) at 11.25 GHz. Current-limited swing is
   (4/pi) (I_tail/2) Rp / (1 + m). At I_tail = 2.79 mA and m = 0.5 that is 0.25 V at
   Rp = 209 ohm. Run F agrees:

   | corner | VTUNE 0 | 0.6 | 1.2 V |
   |---|---|---|---|
   | tt | 0.209 | 0.284 | 0.304 V |
   | ss | 0.156 | 0.235 | 0.252 V |

   The startup_swing row (>= 0.3 V) fails at tt VTUNE 0 and 0.6, at ff VTUNE 0
   (0.283 V; ff 0.6 and 1.2 V are out of quadrature) and at every ss point.
   The gm margin at ss is 1.16 against 2. About 1.9 x the Rp at ss would be
   needed (>= 346 ohm for margin 2 with the present gm). Options, each a plan
   decision:
   - (a) Two centre-tapped `inductor3`, one per VCO, as the plan allows. Each frame
     may then be about 250 um tall. A rough Wheeler estimate for 2 turns, w = 10 um,
     190 um outer gives about 1.3 nH differential, and Q of 20 or more (rough; not
     modelled here). That changes
     the `tank_l` key, needs the I-Q coupling of two side-by-side differential
     spirals modelled, and changes the core's C budget, so the core sizes would
     change.
   - (b) Let neighbouring spirals' 30 um frames overlap (metal >= 30 um apart), if the
     kit rules allow it; not checked here. Then w=6u s=2.1u d=60u nr_r=2 (on grid,
     88.22 um of metal, 148.24 um frame) fits a 126 um pitch with 37.8 um between
     metals. It gives Rp 476 ohm at tt and 382 ohm at ss (run P), about 2.2 x.
   - (c) None of this can be closed by core sizing within 3.66 mW.
2. **Quadrature mode selection.** The two quadrature modes, Q lagging (above the tank
   resonance) and Q leading (below it), both have small-signal margin > 1. The
   lagging mode is favoured only because the spiral's series R makes Rp grow as f^2.
   The runs show the pattern below, where "wrong" is the Q-leading mode's margin:

   | run | wrong-mode margin (run A) | result (run F or a 60 ns phase check) |
   |---|---|---|
   | tt, m = 0.5 | 0.97 / 1.12 / 1.15 | stable at 270 deg |
   | ss, m = 0.5 | 0.89 / 1.02 / 1.05 | stable at 270 deg |
   | ff, m = 0.5 | 1.12 / 1.29 / 1.33 | stable at VTUNE 0; phase wanders at 0.6 and 1.2 V (276 and 187 deg in the window) |
   | tt, m = 0.4 | 1.28 (0.6 V), 1.32 (1.2 V)* | stable at 0.6 V; wobbles +-3 deg at 1.2 V |
   | tt, m = 0.3 | not computed | wanders at VTUNE >= 0.6 V |
   | ff, m = 0.75 | 0.94 / 1.07 / 1.10* | stable, but swing drops to 0.12 to 0.29 V and ss VTUNE 0 does not start in 30 ns |

   The columns are VTUNE 0 / 0.6 / 1.2 V. \* marks scratch runs of the same decks with
   the coupling width changed, before the 20 fF load was added to run A; those
   margins read about 0.04 high.

   Those runs are scratch runs of the same decks with the coupling width changed.
   The empirical rule: quadrature held where the wrong mode's small-signal margin
   was below about 1.25. That conflicts with a wanted-mode margin of >= 2 at ss. A larger
   Rp makes it worse, because mode discrimination falls with Q. The quadrature model
   (plan Section 3.5) and the start-up rule need a mode-discrimination term. A phase
   shift in the coupling path would be the usual remedy, and it is a topology change.
   The designed sign in these runs is **Q lags I by 90 deg** (`phase_q_deg` = 270 in
   run F).
3. The tail-mirror resistor (`rppd`, body on VSS) prints an OSDI `vmax` warning at ss:
   its terminal sits 0.74 V above the body. This is a validity warning, not an error.
4. The route inductance (31 pH, 3.8 % in f) is in no simulated netlist. Unless the
   benches and the extraction carry it, the band checks judge a circuit 3.8 % faster
   than the silicon; the project's own extraction must add it (second review, case 1,
   in the review table: 3.55 % in a run).

## 8. Runs and commands

From the checkout root, once:

```
mkdir -p build/sizing/run && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/run/
```

Every ngspice run is single-threaded (`set num_threads=1` in each deck) and started in
`build/sizing/run` with `PDK=ihp-sg13g2`.

| run | deck / script | command (in build/sizing/run unless said) |
|---|---|---|
| G | benches/sizing/spiral_grid.py | `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cases="4u 2.1u 45u 2;2u 2.1u 15.48u 1" -r ../../../benches/sizing/spiral_grid.py` (candidate table: the nine sets of `CANDIDATES` in dapsize/firstcut.py; the plan's cases likewise) |
| P | dapsize/firstcut.py | from the checkout root: `.venv/bin/python -m dapsize.firstcut` |
| S | benches/sizing/spiral_ac.spice | `PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/spiral_ac.spice` |
| N | spiral_ac.spice without the param line | `sed -e '/^\.param spiral_rsh/d' -e 's#\.\./\.\./models#../../../models#' ../../../benches/sizing/spiral_ac.spice > noparam.spice && ngspice -b noparam.spice` (exit 1, `Undefined parameter [spiral_rsh]`) |
| V | benches/sizing/varactor_cv_{tt,ff,ss}.spice | `PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/varactor_cv_tt.spice` (and ff, ss) |
| A | benches/sizing/core_ac_{tt,ff,ss}.spice (body core_ac.cir) | `PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/core_ac_tt.spice` (and ff, ss) |
| F | benches/sizing/free_tran_{tt,ff,ss}.spice (body free_tran.cir) | `PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/free_tran_tt.spice` (and ff, ss; about 22 s each) |

The decks include the rendered `cells/ilfd_core/ilfd_core.spice` and `models/spiral.lib`
by relative path, and the kit models through the `.spiceinit` sourcepath. Corner
sections are `mos_tt/ff/ss`, `cap_typ/bcs/wcs` and `res_typ/bcs/wcs`, and the spiral
parameters come from the locked limits.

## 9. After the first layout

The drawn `qvco_core` (commit a6362b0) adds 46.4 to 48.4 fF of wiring at each
output (signoff's extraction, totals by `python -m dapsize.layout.iq_coupling`). With it, the budget run of *Simulation budget* (`make
budget`, tt, VTUNE 0.6 V, the schematic tank) gives f0 = 11.003 GHz and a swing
of 0.214 V, against 11.933 GHz and 0.285 V on the schematic: 7.8 % lower in
frequency, more than the 1.9 % margin at the high band edge of Section 2. The
varactor / fixed split is therefore re-made on the layout's capacitance when the
sizing study runs (step 6 of the plan); this first cut is not re-sized here.
