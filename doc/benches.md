# Free and quad benches

This document describes the free and quad testbenches of `ilfd_core`, the
measurements that turn their records into figures, and their results on the
first hand sizing at tt, ff and ss. The two benches feed the rows
`core_power`, `startup_swing`, `phase_error_centre` and `iq_imbalance_centre`
of the specification, and the stretch rows `phase_error_mc` and
`iq_imbalance_mc`.

## 1. Use

Both benches are plain ngspice decks under `benches/`, entered as `[[bench]]`
in the sign-off configuration, so that `signoff run signoff/ilfd.toml` runs
each at every corner (and the quad bench also for the 30 Monte Carlo samples
of the stretch rows). While designing, one bench runs alone:

    signoff sim signoff/ilfd.toml free --corner tt
    signoff sim signoff/ilfd.toml quad

Signoff supplies the models, the corner, VDD, the spiral parameters and the
cells. Until `ilfd_core` has a layout, it holds the schematic
(`cells/ilfd_core/ilfd_core.spice`) to each row as the row's `/schematic`
item. Each run of a deck writes its records with `wrdata` into its own run
folder, and `python -m dapsize.measure free|quad` (the bench's `post`)
reads them and prints the figures. A missing, empty, cut or garbled record,
or a missing setting in the run log, is an error that names the file, so
the run is void and the row fails. It never reads as a zero.

## 2. Free bench

### 2.1 Circuit

The elements around the cell are listed in the next table.

| element | value |
|---|---|
| VDD | the corner's VDD (1.2 V) |
| IBIAS | 100 uA from VDD into the IBIAS pin, so VDD's current holds the bias branch |
| RFIN | 50 ohm to ground, no signal |
| next-stage loads | 20 fF from each output to ground |
| start kicks | 12 mA for 6 ps (72 fC) between IP and IM at 0.1 ns, and between QP and QM a quarter period later, with the sign that sets the sequence |
| VTUNE | constant, or a ramp from 0 to 1.2 V |

A kick into both outputs starts the core in one quadrature sequence at about
its full amplitude (0.26 V at tt, VTUNE 0, against a settled 0.20 V, run
`quad_start_tt` of the review table). A
voltage-only `.ic` is not used, because it leaves the tank currents at DC
and selects neither sequence.

### 2.2 Runs

The deck makes the four runs of the next table at each corner, with a 1 ps
maximum step, 165 ns in all.

| run | VTUNE | start | length | record |
|---|---|---|---|---|
| ramp | 0 V to 30 ns, then a ramp to 1.2 V at 70 ns, held to 75 ns | Q lagging I (designed) | 75 ns | `free_ramp.dat` |
| v0_lead | 0 V | Q leading I | 30 ns | `free_v0_lead.dat` |
| v12_lag | 1.2 V | Q lagging I | 30 ns | `free_v12_lag.dat` |
| v12_lead | 1.2 V | Q leading I | 30 ns | `free_v12_lead.dat` |

The first 30 ns of the ramp run are the designed start at VTUNE 0. The ramp,
30 mV/ns, is quasi-static, since f0 at its end equals the static start's f0 at
1.2 V within 0.01 % at tt and ss (Section 4).

### 2.3 Measurements

Each start is judged over the late window from 25 to 30 ns.

- The swing of a start is the lesser of the half peak-to-peak values of the
  differential I and Q over the window. It does not depend on f0, so a dead
  core reads near 0 (design review finding DR-7).
- A start has settled to the designed sequence when, over five parts of the
  window, each of whole cycles, the signed phase error of Q against I stays
  within 45 deg of the designed -90 deg, moves by at most 2 deg, and the
  amplitudes of I and Q move by at most 2 %. A start that still changes, or
  that holds I and Q at two frequencies, has not settled.
- The ramp gives the frequency of each cycle from successive rising zero
  crossings of I between 30 and 70 ns, with VTUNE at the cycle's centre.
  `kvco_rises` and `kvco_falls` count the cycles whose frequency rises or
  falls, and `kvco_sign` is +1 or -1 where all agree and 0 otherwise. A
  line through the cycles within 50 mV of 0.6 V gives f0 and KVCO at
  0.6 V. f0 at 0 V comes from the designed start's window and f0 at 1.2 V
  from the ramp's last 5 ns.
- `free.swing_v` is the least swing of the four starts and of the ramp's
  cycles at 0.6 V. It is printed as 0 unless every start has settled and the
  ramp at 0.6 V is in the designed sequence (second review, case 2).
- `free.power_mw` is the mean of v(VDD) times VDD's current over each
  start's window, the ramp's last 5 ns and its cycles at 0.6 V, the
  greatest of them.

A zero crossing counts only where the signal came from below -10 mV and goes
on above +10 mV, so the noise of a dead output counts no cycle and no f0 is
printed for it.

## 3. Quad bench

### 3.1 Circuit and runs

The quad bench holds the circuit of the free bench at VTUNE 0.6 V, with the
RFIN port of the next table in place of the 50 ohm.

| element | value |
|---|---|
| source | 0.6325 V open-circuit sine at f_in from t = 0, 0 dBm available |
| source resistance | 50 ohm |

The deck runs a free-running preamble of 15 ns from the designed start and
measures f0 from the rising zero crossings of I in 10 to 15 ns, in the
control language by vector arithmetic. A `meas` is not used, because on a
dead core it is an error that voids the run. A core that swings less than
10 mV is taken as dead and injected at 45 GHz, where the proof of lock fails.
The injected run then starts again from the designed kicks with
f_in = 4 f0 and lasts 40 ns. `dapsize.measure` measures the preamble's f0
again from its record and stops with an error where the deck's value
differs by more than 2e-4.

### 3.2 Proof of lock

The last 192 output cycles of the injected record (f_out = f_in / 4, 16.2 ns
at 11.86 GHz) are cut into six windows of 32 cycles. Lock is proven when
every window meets all of the following:

- the differential I output has exactly 32 rising zero crossings, one cycle
  for four input cycles.
- the half peak-to-peak of I and of Q is at least 0.3 V, the specification's
  `startup_swing`.
- the signed phase error of Q against I is within 45 deg of the designed
  sequence.
- the phase of I's fundamental at f_out against the input's time base lies
  within a 5 deg spread over the six windows.

The spread bound sets the bench's resolution. An output that beats against
f_in / 4 moves by 5 deg over the five window steps (13.5 ns) at about
1 MHz of output offset, so a slower beat reads as locked. A slip of one
output cycle fails the crossing count, and a slip of one input cycle moves
the phase by 90 deg.

### 3.3 Figures

The fundamentals of the differential I and Q at f_out over all 192 cycles
(a DFT by the trapezoid rule over whole cycles) give the signed phase error,
arg(V_Q / V_I) + 90 deg wrapped into (-180, 180], and the signed imbalance,
20 log10(|V_I| / |V_Q|). Where lock is proven, `quad.phase_error_deg` and
`quad.imbalance_db` are their magnitudes, taken after the signed values are
formed, so the reversed sequence reads about 180 deg (second review,
case 5). Where it is not proven, the bench prints 180 deg and 99 dB and
exits 0. The signed values are printed in either case, as
`phase_error_signed_deg` and `imbalance_signed_db`, which no row judges,
together with `locked`, the least swing and the phase spread, and the run
log names each failed test.

## 4. Results of the first hand sizing

The figures below come from `signoff run signoff/ilfd.toml` at commit
3a15756 (runs in `build/signoff/ilfd/spec/`). The free bench's results are
listed in the next table. The f0 at 1.2 V of the ramp's end and of the static
start agree to the digits shown at tt and ss.

| figure | tt | ff | ss |
|---|---|---|---|
| f0 at VTUNE 0 / 0.6 / 1.2 V, GHz | 10.821 / 11.860 / 12.108 | 10.768 / 11.823 / 12.073 | 10.851 / 11.872 / 12.117 |
| f0 of the designed static start at 1.2 V, GHz | 12.108 | 12.073 (not settled) | 12.117 |
| KVCO at 0.6 V, MHz/V | 1125 | 1166 | 1094 |
| cycles rising / falling on the ramp | 465 / 0 | 455 / 9 | 465 / 0 |
| swing at VTUNE 0, designed / other start, V | 0.200 / 0.200 | 0.277 / 0.277 | 0.144 / 0.144 |
| swing at VTUNE 0.6 V (ramp), V | 0.279 | 0.354 | 0.228 |
| swing at VTUNE 1.2 V, designed / other start, V | 0.294 / 0.296 | 0.524 / 0.525 | 0.242 / 0.242 |
| all starts settled to the designed sequence | yes | no (VTUNE 1.2 V) | yes |
| `free.swing_v`, V (at least 0.3) | 0.200 | 0 | 0.144 |
| `free.power_mw`, mW (at most 3.66) | 3.49 | 3.57 | 3.41 |

`core_power` is met at all three corners and `startup_swing` is missed at
all three. At ff and VTUNE 1.2 V neither start settles. I and Q alternate
between about 12.01 and 12.23 GHz in 2 ns steps (read from the run's records
in 2 ns windows), and the phase error moves
by 55 deg (designed start) and 40 deg (other start) over the late window.
This is the loss of quadrature that the review table's run `quad_start_ff`
showed at 60 ns. At ff the schematic does not hold quadrature from a static
designed start at VTUNE 0.6 V either: in a 150 ns run of the free bench's
circuit with VTUNE held at 0.6 V (commit bf0ec4c), the I-Q phase in 5 ns
windows keeps swinging between 84 and 96 deg to the end. At tt the other
start at VTUNE 1.2 V returns to the designed sequence with a decaying
ringing of the phase error, which spreads 0.44 deg over the late window at
30 ns.

The quad bench's results are listed in the next table.

| figure | tt | ff | ss |
|---|---|---|---|
| preamble f0, GHz | 11.862 | 11.8185 | 11.874 |
| f_in, GHz | 47.448 | 47.274 | 47.496 |
| least swing while injected, V | 0.267 | 0.380 | 0.184 |
| phase spread over the windows, deg | 4.03 | 65.6 | 50.7 |
| lock proven | no (swing) | no (phase) | no (swing, phase) |
| signed phase error, unproven, deg | -0.004 | -0.48 | -0.02 |
| signed imbalance, unproven, dB | 0.0001 | -0.004 | 0.007 |
| `quad.phase_error_deg` / `quad.imbalance_db` | 180 / 99 | 180 / 99 | 180 / 99 |

No corner proves lock, so both rows fail at all three corners. At tt the
swing under injection stays under 0.3 V. At ff and ss 4 f0 lies outside the
lock window, which the transient run `lock_fit` places 4 to 51 MHz above
4 f0 at tt (*Predictor*, Section 5.2).

Over the 30 Monte Carlo samples at tt, none is proven locked, and the signed
phase error reads -3.52 to +2.04 deg (sigma 1.32 deg) and the signed
imbalance -0.33 to +0.60 dB (sigma 0.21 dB). The predictor's budgets of
4.0 deg and 0.53 dB at 3 sigma at tt (`make predict`, *Predictor*,
Section 4) are 1.3 deg and 0.18 dB at one sigma.

## 5. Checks of the measurements

Each figure is held by the tests of `tests/test_measure.py`, listed in the
next table.

| figure | check |
|---|---|
| phase error | Two sines 87 deg apart give 3.00 deg. Q leading by 87, 90 or 93 deg reads 177 to 180 deg, never 0. +-2.05 deg fails and +-1.95 deg passes the row's 2 deg. |
| imbalance | +-0.51 dB fails and +-0.49 dB passes the row's 0.5 dB. I at twice Q reads +6.02 dB. |
| swing, f0, amplitude | A sine of known amplitude and frequency on uneven time points is read back. Noise of 2 mV counts no cycle. |
| f0 and KVCO of the ramp | A synthetic ramp of 1.1 GHz/V gives f0 at 0, 0.6 and 1.2 V within 1e-5 and KVCO within 1 %. |
| least swing, greatest power | Unequal starts are handed in both orders. |
| designed sequence | A start that stays in the other sequence prints swing 0. A start at 0.1 mV prints a swing under 1 mV. |
| proof of lock | A record that dies halfway, slips one output cycle, slips one input cycle, runs in the other sequence, beats 2 MHz off f_in / 4, swings 1 % under 0.3 V, or is noise fails. A clean record passes. |
| dead core | With IBIAS off, the free deck prints a swing under 1 mV and no f0, and the quad deck 180 deg and 99 dB. |
| a real lock | The quad deck with IBIAS 120 uA (a swing over 0.3 V), injected 25 MHz above 4 f0 inside the lock window, proves lock at tt with 0.86 deg of spread and 0.339 V, and reads 0.002 deg and 0.0002 dB (`test_quad_bench_proves_a_real_lock`). |
| f0 (second simulation) | The free bench's 11.860 GHz at tt and VTUNE 0.6 V lies 0.42 % below the small-signal Im(Y) = 0 frequency of run A of *First hand sizing*, 11.910 GHz, within the 1 % bound (`test_free_bench_f0_against_run_a`). |
| bad input | A missing, empty, cut or garbled record, and a run log without a setting, each stop the measurement with the file named. |

## 6. Limits

- A start is judged 30 ns after its kick. A departure from the designed
  sequence slower than about 0.4 deg/ns moves the error by less than 2 deg
  over the 5 ns window and reads as settled. The departures seen so far
  (run `quad_start_ff`) leave quadrature within 10 ns.
- The schematic holds no mismatch at the corners, so the designed start sits
  on the designed mode from the first cycle, and only the other start and the
  numerical noise test its stability.
- The quad bench injects at 4 f0 only. The lock window of the first hand
  sizing lies above 4 f0 (row `tests:miss:lock_edge_offsets`), so the quad
  bench can fail where the lock bench finds a lock range.
