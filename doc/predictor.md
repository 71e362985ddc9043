# Predictor

This document describes the predictor of dapsize, the models that say, for
one sizing and in about half a second, what simulation should show at each
corner. It gives the equations with their sources, the predicted figures of
the current sizing, and their agreement with simulation.

## 1. Use

`make predict` (part of `make`) and `dapsize predict` print the table of
Section 4 for `cells/ilfd_core/sizing.json`. The options are listed in the
next table.

| option | meaning |
|---|---|
| `--sizing FILE` | another ilfd_core sizing file |
| `--corner NAME` | one corner of the specification, repeatable (default every corner) |
| `--theta-deg T` | a lag added in the coupling path (an RC or a capacitive degeneration of M5..M8) |
| `--k-iq K` | the differential I-Q coupling of the tank spirals |
| `--c-neutral-ff C` | a neutralising capacitor between same-sign outputs (negative: IP to QM) |
| `--varactor-model M` | `worse` (default), the worse of the kit's two MOS models of the varactor (Section 2.7), or `qs` or `rf` alone |
| `--json` | every figure, per corner and VTUNE, as JSON for scripts |

The predictor reads the gm/ID tables (*gm/ID tables*), the varactor tables
(`make varactor`, `build/varactor/`), the spiral model (*Spiral model,
coupling and the tank spiral*), the kit's MIM and mismatch parameters, and
the corners of the specification. A missing or garbled sizing file, table
or kit file stops it with a message that names the file.

## 2. Models

### 2.1 Bias

M10 carries IBIAS as a diode, and M9 mirrors its VGS at VDS = V_A. The eight
devices of qvco_core have their gate and drain at VDD and their source on
node A, so VGS = VDS = VDD - V_A and VSB = V_A. V_A is where their current,
split by width, meets the current of M9. Every figure of a device comes from
the gm/ID tables at that VSB, VGS and VDS. Power is VDD times the tail and
bias currents.

### 2.2 Output node

In the differential mode node A is at AC ground, and one output node holds
the parts in the next table.

| part | admittance |
|---|---|
| tank spiral, `inductor2` | 1 / Z at its output terminal, the other on VDD |
| tank spiral, `inductor3` | 2 / Z_diff: half the differential L and half the differential parallel R per output, the centre tap on VDD |
| fixed `cap_cmim` | kit area and edge capacitance at the corner, in series with its 55 mohm |
| varactor | C and G of the varactor tables at VTUNE under the model of Section 2.7, G scaled as f^2 |
| next-stage load | 20 fF |
| core pair | gds + j w (cdd + cdg + cgg + cgd) of one core device |
| coupling pair | gds + j w (cdd + cgg) of one coupling device, and +-w (cgd - cdg) |

M1's drain and M2's gate each carry the Miller share of the drain-gate
capacitance between the two outputs, so the core pair adds cdg and cgd
once more. The coupling devices' drain-gate capacitances (M5 to QP, M8 to
QM) are driven 90 deg apart. Their imaginary parts cancel, and the
difference cgd - cdg leaves a conductance of sign + in the Q-lagging mode
and - in the Q-leading one.

### 2.3 Start-up of both modes

With V_Q = V_I e^(j phi), the two tanks' KCL (dapsize.startup) hold only for
phi = -90 deg (Q lagging, the designed mode) or +90 deg (Q leading), with

    lagging:  Y(w) = gm1 + gm5 sin(theta) + j gm5 cos(theta)
    leading:  Y(w) = gm1 - gm5 sin(theta) - j gm5 cos(theta)

after *On the Amplitude and Phase Errors of Quadrature LC-Tank CMOS
Oscillators*, Section II, with the coupling lag theta added. The margin of
each mode is (gm1 +- gm5 sin(theta)) / Re Y at its frequency, as run A of
*First hand sizing* defines it. A margin above 1 starts. The lagging mode
sits above the tank's resonance and the leading one below it, about m/(2Q)
either side, so a tank whose loss falls with frequency favours the lagging
mode, a higher Q discriminates less, and a positive theta moves
discrimination from the tank to the coupling.

### 2.4 Free-running f0 and swing

The eight devices share I_tail through node A (dapsize.lockrange.steering8).
Each carries its DC share times its own law, the gm/ID table's ID/W against
VGS at its bias VDS and VSB, and node A moves so that the currents add up to
I_tail at every instant. The I tank's differential current is
(i2 + i6) - (i1 + i5), with the gates driven in quadrature at the swing A.
Its fundamental sets both figures:

- f0 is where the phase of the output node's admittance equals the phase of
  that current (atan(m) while no device cuts off);
- the swing is where G A equals the in-phase part of that current.

For hard switching each gate is highest for 90 deg, so the core devices give
(2 sqrt(2)/pi) of their share, 0.60 I_tail at m = 0.5, against the
(4/pi)(I_tail/2)/(1 + m) = 0.42 I_tail of two separate pairs.

### 2.5 Injection and lock range

0 dBm available behind 50 ohm drives RFIN through either form of the L5/C1
match into node A, either in series (C1 then L5 into node A) or as an
L-section (L5 shunt at RFIN to VSS, C1 in series into node A). A nodal solution at 4 f0 gives
node A's voltage V_A, with node A as the eight devices' source admittance
(gm + gmb + gds and css from the gm/ID tables) and M9's drain.

At 4 f0 node A is mostly capacitive (about 480 fF against 50 mS in the first
cut), so V_A is set by the match. The channels answer with their own law.
Node A swings by V_A about the level where their mean current is I_tail,
and the amplitude of their summed current at 4 f0 is the injected current
i4 (dapsize.lockrange.channel_current). It saturates as the channels cut off
and tends to 2 I_tail, the 4 f0 part of narrow pulses of mean I_tail, so the
bound INJECTION_CAP = 2 I_tail only acts on a small-signal current. This is
the large-signal limit of design review finding TR-4. The series form's
small-signal channel current is 3.95 mA at tt, VTUNE 0.6 V, and the
large-signal one 2.59 mA.

The law holds VDS and VSB at their bias, so node A's swing acts through
VGS alone. A quasi-static ngspice run of the eight devices at the series
form's drive (`test_channel_current_against_ngspice`) gives 2.57 mA with
VDS and VSB held, against the model's 2.58 mA, and 2.90 mA with drains on
VDD and bulk on VSS, 11 % more, because gmb and gds add to gm (open item
`tests:miss:channel_current_body_effect`). In a scratch run of the
predictor, not committed, a source step taken as gss / gm = 1.165 gate
steps brings the model to 2.91 mA, but it raises the predicted lock range
of the series form at tt, VTUNE 0.6 V from 54 to 98 MHz, outside the 46.9
to 54.7 MHz bracket of the transient run `lock_fit` (Section 5.2), since
the turn of the tank current rises steeply near i4 = I_tail (0.38 deg at
0.93 I_tail and 0.69 deg at 1.05 I_tail). The correction therefore waits
for the lock bench's edges, on which the lock model is refitted.

The injected current modulates the tail, I_tail (1 + (i4/I_tail) cos(4 wt + psi)),
clipped where a channel current would reverse. The modulation turns the I
tank's current by an angle that depends on psi. The oscillator stays locked
while some psi gives the turn that the tank's phase needs, so the edges are
where the tank's phase is its free-running value plus or minus the largest
turn (dapsize.lockrange.injected_angles). This is the wide-injection form of
Adler's equation of *A Study of Injection Locking and Pulling in
Oscillators*, Section III. For a circle of injected current of radius r the
largest turn is asin(r), and the half-width is w0/(2Q) r/sqrt(1 - r^2).
*Superharmonic Injection-Locked Frequency Dividers*, Section III, applies it
to injection at a harmonic. The edges are found on the node's own
admittance, so the off-resonance operation of the QVCO and its Q penalty
are included.

The conversion by the switching is stated, not fitted. Note that square-law
devices that all stay on hold node A still and convert nothing. With the
kit's law at the first cut's swing the conversion of a small tail
modulation is 0.002, so nearly all of the lock range comes from the part of
each 4 f0 cycle where the channels cut off.

### 2.6 Quadrature errors

The steady state of the two coupled tanks (dapsize.quadrature) is solved by
Newton's method on the node's equivalent parallel RLC (its G, B and dB/dw at
f0), with each pair's fundamental current from the square-law pair's
describing function. The derived terms are listed in the next table.

| term | value |
|---|---|
| coupling ratio | m = gm(M5..M8) / gm(M1..M4) |
| offset | 2 Q (f - f_r) / f_r = m |
| Q penalty | phase slope Q / (1 + m^2), and \|Z\| = Rp / sqrt(1 + m^2) |
| tank coupling k | phase error -k Q_L / m rad, cancelled by C_n = k C_node between same-sign outputs |
| C mismatch | phase error Q_C / (2 m^2) rad and imbalance -(20 / ln 10) Q_C / m dB per unit of I-Q difference, current-limited pairs |
| pair current mismatch | 1 / (2 m) rad per unit, core and coupling with opposite signs |

Q_C = w C / G and Q_L = Rp / (w L) are taken at the operating frequency,
about m / (2 Q) above the tank's resonance.

The signed phase error is phi + 90 deg, positive when Q lags by less than
90 deg. A positive k between same-sign outputs makes Q lag by more. The
Monte Carlo spread takes the sensitivities of the solved state to the I-Q
difference of C, of the core pairs' and of the coupling pairs' current,
times the kit's mismatch, as listed below:

- `cap_cmim`, 1 % / sqrt(area in um2);
- the varactor, its slope dC/dVTUNE times the PMOS delvto of 2.2 mV / sqrt(W L);
- each pair's current, gm/ID times the NMOS delvto of 3.9 mV / sqrt(W L),
  with factuo, 0.5 % / sqrt(W L).

The kit has no mismatch model of its spirals, so none enters. The phase
error budget is the magnitude of the k error plus 3 sigma.

### 2.7 Varactor model

The kit's quasi-static MOS model (rfmode=0) misses what limits a MOS
varactor at 11 GHz, and its RF form (rfmode=1) is the model of the kit's RF
MOS cells (*Varactor tables*). The predictor therefore takes, at each
corner, the worse of the two (dapsize.predict.var_pick and var_at):

- C at every VTUNE from the model whose C moves less over the VTUNE grid
  from 0 to 1.2 V, the narrower tuning range (the rule of *Varactor
  tables*, Section 5.3, dapsize.varactor.worse_c_model);
- Q at each VTUNE, the lower of the two models' Q, and G = w C / Q at the
  table's frequency.

A varactor drawn as the kit's RF cell (`"drawn_as": "rfpmos"` in the
varactor group of the qvco_core sizing) takes the RF form alone, and its
netlist writes the four varactors with rfmode=1. The layout generator draws
only the plain `pmos` PCell, so such a sizing cannot be drawn yet. The
table of Section 4 names the model of C and of Q at each VTUNE, and the
KVCO and the varactor's mismatch take the slope of C's model.

## 3. Tank forms and match forms

The netlist renders both tank forms and both match forms from the sizing
file (`tank_l.model`, `match_form`), and the predictor follows them. An
`inductor3` is rendered as `XL1 IP VDD IM VSS inductor3 ...` for VCO-I and
`XL2 QP VDD QM VSS inductor3 ...` for VCO-Q, in the kit's terminal order la,
lc, lb, substrate.

## 4. Predicted figures of the current sizing

### 4.1 Quasi-static

The next table gives the predicted figures of the first hand sizing
(`cells/ilfd_core/sizing.json`, series match) with the varactor in the
kit's quasi-static model, printed by `dapsize predict --varactor-model qs`.
The runs of Section 5 used that model on every device.
The tank coupling and the coupling lag are zero, as in the schematic.
Each corner's figures are picked from its three VTUNE points
(dapsize.predict.picks): the least swing and fixed-VTUNE lock range, the
greatest phase error budget and imbalance, the k error of greatest
magnitude with its sign, f_low at VTUNE 0 and f_high at 1.2 V. A point that
does not oscillate leaves the band and the quadrature figures empty.

| figure | unit | tt | ff | ss |
|---|---|---|---|---|
| f0 at VTUNE 0 / 0.6 / 1.2 V | GHz | 10.761 / 11.748 / 11.966 | 10.665 / 11.673 / 11.889 | 10.815 / 11.773 / 11.992 |
| KVCO at 0.6 V | GHz/V | 0.995 | 0.996 | 0.984 |
| power | mW | 3.466 | 3.536 | 3.398 |
| swing at VTUNE 0 / 0.6 / 1.2 V | V | 0.192 / 0.262 / 0.277 | 0.258 / 0.328 / 0.343 | 0.144 / 0.218 / 0.233 |
| margin, Q lagging (designed) |  | 1.234 / 1.458 / 1.509 | 1.435 / 1.696 / 1.754 | 1.130 / 1.335 / 1.384 |
| margin, Q leading (other) |  | 0.978 / 1.123 / 1.155 | 1.129 / 1.292 / 1.327 | 0.891 / 1.023 / 1.053 |
| f_low at VTUNE 0 V (input) | GHz | 43.023 | 42.625 | 43.243 |
| f_high at VTUNE 1.2 V (input) | GHz | 47.896 | 47.627 | 47.986 |
| tuned lock range | GHz | 4.873 | 5.002 | 4.743 |
| least fixed-VTUNE lock range | MHz | 40 | 68 | 32 |
| 4 f0 channel current, VTUNE 0.6 V | mA | 2.59 | 2.56 | 2.63 |
| phase error from tank k | deg | 0 | 0 | 0 |
| phase error budget, \|k\| + 3 sigma | deg | 4.05 | 4.33 | 3.90 |
| I/Q imbalance, 3 sigma | dB | 0.53 | 0.56 | 0.51 |

Note that the phase error budget, 1.3 to 1.4 deg of sigma, is set by the
pairs' current mismatch. The coupling devices (50 um x 0.13 um) give 2.4 %
of sigma in the I-Q current difference, and 1 / (2 m) rad per unit turns it
into 1.4 deg. The capacitance mismatch of the MIM and the varactor gives
0.02 % and adds about 0.2 deg. The stretch rows phase_error_mc and
iq_imbalance_mc (2 deg, 0.5 dB) are therefore at risk for this sizing.

### 4.2 Worse of the two varactor models

`make predict` prints the figures under the worse of the two models
(Section 2.7). The next table was printed by it at commit 7f4f438, and
the same at commit 0f4a8f2. For the first hand sizing the RF form is the worse at every
corner and VTUNE, both in C and in Q. Its varactor (L 0.5 um, direct form)
keeps about 30 fF of its quasi-static 163 fF at VTUNE 0 at a Q of 2 to 3,
and its C rises with VTUNE (*Varactor tables*). The next table gives the
figures that change. Power, bias and the channel current are those of
Section 4.1 within 0.03 mA.

| figure | unit | tt | ff | ss |
|---|---|---|---|---|
| f0 at VTUNE 0 / 0.6 / 1.2 V | GHz | 12.422 / 12.364 / 12.302 | 12.349 / 12.289 / 12.223 | 12.438 / 12.383 / 12.324 |
| KVCO at 0.6 V | GHz/V | -0.120 | -0.125 | -0.115 |
| swing at VTUNE 0 / 0.6 / 1.2 V | V | 0.228 / 0.226 / 0.226 | 0.284 / 0.282 / 0.281 | 0.191 / 0.190 / 0.189 |
| margin, Q lagging (designed) |  | 1.332 / 1.328 / 1.326 | 1.512 / 1.507 / 1.504 | 1.242 / 1.239 / 1.238 |
| margin, Q leading (other) |  | 1.078 / 1.075 / 1.072 | 1.221 / 1.216 / 1.213 | 0.996 / 0.993 / 0.990 |
| f_low at VTUNE 0 V (input) | GHz | 49.672 | 49.358 | 49.740 |
| f_high at VTUNE 1.2 V (input) | GHz | 49.224 | 48.931 | 49.309 |
| tuned lock range | GHz | 0 | 0 | 0 |
| least fixed-VTUNE lock range | MHz | 33 | 74 | 25 |
| phase error budget, \|k\| + 3 sigma | deg | 3.58 | 4.02 | 3.30 |
| I/Q imbalance, 3 sigma | dB | 0.47 | 0.52 | 0.43 |

The first sizing does not tune under the worse model, and its band lies
above the specification's 44.1 to 46.05 GHz at every corner. The tuned lock
range is given as 0, because f_high at VTUNE 1.2 V lies below f_low at
VTUNE 0. The node's Q at tt is 6.1 to 6.2, against 6.5 to 7.0 quasi-static.

## 5. Agreement with simulation

### 5.1 Small signal and free running

The quasi-static predictions are held against the committed decks of
*First hand sizing*, the small-signal run A (`benches/sizing/core_ac_*.spice`)
and the transient run F (`benches/sizing/free_tran_*.spice`), which
`tests/test_predict.py` runs again in each test session. Both runs use the
kit's quasi-static model on every device. The next table gives the figures
at tt.

| figure | predicted | simulated | difference |
|---|---|---|---|
| V_A | 0.6576 V | 0.6577 V (run A) | -0.0 % |
| I_tail | 2.789 mA | 2.787 mA (run A) | +0.1 % |
| gm of a core device | 7.242 mS | 7.233 mS (run A) | +0.1 % |
| power, free running | 3.466 mW | 3.476 mW (run F, VTUNE 0) | -0.3 % |
| node A at 45 GHz | 2.43 - j6.44 ohm | 2.50 - j6.39 ohm (run A) | +0.4 % in magnitude |
| designed margin, VTUNE 0 / 0.6 / 1.2 V | 1.234 / 1.458 / 1.509 | 1.198 / 1.397 / 1.442 (run A) | +3.0 to +4.6 % |
| other margin, VTUNE 0 / 0.6 / 1.2 V | 0.978 / 1.123 / 1.155 | 0.958 / 1.101 / 1.133 (run A) | +2.0 % |
| start-up frequency, VTUNE 0 | 10.854 GHz | 10.836 GHz (run A) | +0.2 % |
| f0, VTUNE 0 / 0.6 V | 10.761 / 11.748 GHz | 10.821 / 11.862 GHz (run F) | -0.6 / -1.0 % |
| swing, VTUNE 0 / 0.6 V | 0.192 / 0.262 V | 0.200 / 0.275 V (run F) | -4.0 / -4.7 % |

At ff and ss the margins of both modes agree with run A within 6 %, and the
other mode's within 2.5 %. The tests hold the margins and the start-up
frequency within 10 % of run A, f0 within 3 % and the swing within 10 % of
run F, and power within 2 %. The KVCO is held within 5 % of the varactor's
slope over the node's capacitance, (f0 / 2) |dC/dV| / C.

Under the worse varactor model the prediction is held against a second
simulation in each test session
(`test_worse_prediction_against_the_budget_deck_with_rf_varactors`): the
budget deck at tt, VTUNE 0, on qvco_core rendered with its varactors drawn as
the RF cell (rfmode=1 on the four varactors alone). The deck gives 12.537 GHz
and 0.248 V against the predicted 12.422 GHz (-0.9 %) and 0.228 V (-8 %),
within the 3 % and 10 % held for run F. The free bench with the same
varactors gives 12.536 GHz and 0.248 V at VTUNE 0 (*First hand sizing*,
Section 11).

### 5.2 Lock range

The transient run `lock_fit` (quasi-static model on every device,
`benches/sizing/lock_fit.cir` with `lock_fit_tt.spice`, driven by `benches/sizing/lock_fit.py` in
`build/sizing/run`) injects 0 dBm at f_in from t = 0 into the first hand
sizing at tt, VTUNE 0.6 V, started in the designed sequence. It measures f0
free-running in the same deck first, and calls a run locked when the output
frequency is f_in / 4 and its phase against f_in / 4 holds still over two
late windows. Each edge is bisected from a locked centre over a fixed count
of steps. The figures below come from `python3 ../../../benches/sizing/lock_fit.py
--steps 10`, 160 ns per run and about 95 s of wall time per run.
Two match forms were run, the first cut's series form and an L-section
(`inductor2` w=2u d=15.48u nr_r=1 shunt at RFIN, `cap_cmim` 17.95 x 17.95 um
into node A). The next table gives the last locked and first unlocked input
frequencies as offsets from 4 f0, and the predicted edges.

| form | run | 4 f0 | low edge | high edge | lock range | predicted range |
|---|---|---|---|---|---|---|
| series | 160 ns | 47.465 GHz | +3.9 (0.0) MHz | +50.8 (+54.7) MHz | 46.9 to 54.7 MHz | 53.6 MHz, edges -26.7 and +26.9 MHz |
| L-section | 160 ns | 47.464 GHz | +43.0 (+39.1) MHz | +78.1 (+82.0) MHz | 35.1 to 42.9 MHz | 149 MHz |

The figures are held in `tests/cases/lock_fit_tt.json`. The series form's
figures stand when a locked run must also hold at least half of the
free-running swing over its last window, because `python3
../../../benches/sizing/lock_fit.py --forms 1 --steps 10` run again with that
condition refused no run (least swing 0.245 V against 0.138 V required) and
placed both edges at the same offsets from 4 f0. The predicted range
of the series form lies inside the run's bracket (test
`test_lock_range_of_the_series_form_against_the_transient`, 25 %). Two
cases miss and stay listed as open items:

- the lock window sits above 4 f0 in the transient, while the model centres
  it on 4 f0 (`tests:miss:lock_edge_offsets`);
- the L-section drives node A at about 157 mV against 78 mV for the series
  form, and the transient's swing falls from 0.276 to 0.207 V under that
  drive, so its lock range is narrower than the series form's. The model
  keeps the free-running swing and predicts 149 MHz
  (`tests:miss:lock_range_lsection`).

The large-signal limit of design review finding TR-4 therefore holds in the
transient, more strongly than the model has it. A stronger small-signal
current at node A does not widen the lock range, and the match forms are
compared by the transient lock range.

## 6. Speed

One prediction of one sizing at three corners takes 0.52 s once the tables
are read. A first call, which reads the tables, takes 1.34 s in all. These
are the medians of five paired runs of `.venv/bin/python -c 'from dapsize
import predict as P; d=P.design(); [P.predict(d) for _ in range(N)]'` with
N = 11 and N = 1, the difference divided by 10, on this project's 2-core
machine.

## 7. Limits of the models

- The spiral model is a stated model, 15 % high in L against the field
  (*Spiral model, coupling and the tank spiral*). The predictions carry its
  error unchanged, as every simulated bench does.
- The device law of the eight devices is taken at the bias VDS and VSB, so
  the drain and source swings do not move it.
- The pairs' describing function in the quadrature errors is that of a
  square-law pair.
- The lock range keeps the free-running swing and centres the window on
  4 f0 (Section 5.2).
- The kit has no mismatch model of its spirals, and the Monte Carlo spread
  leaves out the devices' capacitance mismatch.
