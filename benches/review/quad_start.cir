* quad_start.cir: body of the second-review study of case 2 (second quadrature mode),
* included by quad_start_tt.spice and quad_start_ff.spice (which set the kit corner and
* the spiral corner parameters). A study deck, not the plan's free bench.
* ilfd_core as rendered, free-running: outputs loaded by the next-stage model (20 fF
* each), RFIN terminated by the 50 ohm port without signal (as benches/sizing/free_tran.cir).
* Start at full amplitude in a chosen quadrature sequence by two short phased kicks:
*   IKI moves 72 fC (12 mA for 6 ps) from IP to IM at 0.1 ns: V(IP)-V(IM) steps down by
*       about 0.27 to 0.34 V (single-ended about 0.14 to 0.17 V on 420 to 530 fF a node),
*       with the tank currents still at their DC values: I starts at phase 180 deg.
*   IKQ does the same to QP/QM a quarter of the expected period later (tq4, from an
*       estimate of f0 of 10.85 GHz at VTUNE 0 and 12.15 GHz at 1.2 V), when I is at
*       270 deg: with qsign = +1, Q starts at 180 deg, 90 deg behind I (Q lags, the
*       designed sequence); with qsign = -1, Q starts at 0 deg, 90 deg ahead (Q leads).
* Voltage-only .ic on the four outputs is not used: with the tank currents at their DC
* values it holds both sequences in equal parts and so selects neither.
* Prints per run (VTUNE, sequence of the start): the phase by which Q leads I (90: Q
* leads, 270: Q lags) over one cycle from 0.3, 1, 2, 3, 5, 10, 20, 30, 40 and 50 ns;
* over the late window 50..60 ns: f0 (20 rising crossings of V(IP)-V(IM) from 50 ns),
* the differential amplitudes of I and Q (half the peak-to-peak) and the phase over
* those 20 cycles; and the start amplitude, the largest V(IP)-V(IM) in 0.15..1 ns.
* 60 ns, as the first sizing's longer phase check: a start in the other sequence may
* leave it slowly.
.include ../../cells/ilfd_core/ilfd_core.spice
.include ../../models/spiral.lib

.param vdd=1.2 vtune=0 ibias=100u qsign=1 ik=12m
.param tq4 = {0.25/(10.85e9 + vtune/1.2*1.3e9)}

VDD vdd 0 dc {vdd}
VTUNE vtune 0 dc {vtune}
IB vdd ib dc {ibias}
X1 vdd 0 rfin vtune ib ip im qp qm ilfd_core
RS rfin 0 50
CLIP ip 0 20f
CLIM im 0 20f
CLQP qp 0 20f
CLQM qm 0 20f
IKI ip im pulse(0 {ik} 0.1n 1p 1p 5p 1)
IKQ qp qm pulse(0 {qsign*ik} {0.1n + tq4} 1p 1p 5p 1)

.control
set noaskquit
set num_threads=1
foreach vt 0 1.2
  foreach s 1 -1
    if $s > 0
      set sq = lag
    else
      set sq = lead
    end
    alterparam vtune = $vt
    alterparam qsign = $s
    reset
    save ip im qp qm
    tran 1p 60n 0 1p
    let vi = v(ip) - v(im)
    let vq = v(qp) - v(qm)
*   one-cycle phase at several times
    foreach ts 300p 1n 2n 3n 5n 10n 20n 30n 40n 50n
      meas tran ta when vi=0 rise=1 from=$ts
      meas tran tb when vi=0 rise=2 from=$ts
      meas tran tc when vq=0 rise=1 from=ta
      let ph = 360 - (tc - ta)/(tb - ta)*360
      let tsv = $ts*1e12
      echo "vt{$vt}_start_{$sq}_phase_q_deg_at_{$&tsv}ps = $&ph"
    end
*   late window 50..60 ns
    meas tran t1 when vi=0 rise=1 from=50n
    meas tran t21 when vi=0 rise=21 from=50n
    meas tran tq when vq=0 rise=1 from=t1
    meas tran vimax max vi from=50n to=60n
    meas tran vimin min vi from=50n to=60n
    meas tran vqmax max vq from=50n to=60n
    meas tran vqmin min vq from=50n to=60n
    meas tran vi_e1 max vi from=0.15n to=1n
    let f0_ghz = 20/(t21 - t1)/1e9
    let swing_i = (vimax - vimin)/2
    let swing_q = (vqmax - vqmin)/2
    let phase_q_deg = 360 - (tq - t1)*20/(t21 - t1)*360
    echo "vt{$vt}_start_{$sq}_early_vi_peak_v = $&vi_e1"
    echo "vt{$vt}_start_{$sq}_f0_ghz = $&f0_ghz"
    echo "vt{$vt}_start_{$sq}_swing_i_v = $&swing_i"
    echo "vt{$vt}_start_{$sq}_swing_q_v = $&swing_q"
    echo "vt{$vt}_start_{$sq}_phase_q_deg = $&phase_q_deg"
    destroy all
  end
end
.endc
