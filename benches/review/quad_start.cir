*-----------------------------------------------------------------------
* quad_start.cir  Second-review case 2, start in each quadrature sequence
*-----------------------------------------------------------------------
* Start with phased kicks instead of an .ic, because a voltage-only .ic on the
* outputs leaves the tank currents at DC and selects neither sequence.
* Run 60 ns, because a start in the other sequence can leave it slowly.
.include ../../cells/ilfd_core/ilfd_core.spice
.include ../../models/spiral.lib

.param vdd=1.2 vtune=0 ibias=100u qsign=1 ik=12m
* quarter period, f0 estimated as 10.85 GHz at VTUNE 0 and 12.15 GHz at 1.2 V
.param tq4 = {0.25/(10.85e9 + vtune/1.2*1.3e9)}

VDD vdd 0 dc {vdd}
VTUNE vtune 0 dc {vtune}
IB vdd ib dc {ibias}
X1 vdd 0 rfin vtune ib ip im qp qm ilfd_core
* RFIN port without signal
RS rfin 0 50
* next-stage loads, 20 fF per output
CLIP ip 0 20f
CLIM im 0 20f
CLQP qp 0 20f
CLQM qm 0 20f
* start kicks of 72 fC (12 mA for 6 ps), into I at 0.1 ns and into Q tq4 later
* qsign = +1 starts Q 90 deg behind I, the designed sequence, and -1 starts it
* 90 deg ahead.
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
*   one-cycle phase of Q against I at several times
    foreach ts 300p 1n 2n 3n 5n 10n 20n 30n 40n 50n
      meas tran ta when vi=0 rise=1 from=$ts
      meas tran tb when vi=0 rise=2 from=$ts
      meas tran tc when vq=0 rise=1 from=ta
      let ph = 360 - (tc - ta)/(tb - ta)*360
      let tsv = $ts*1e12
      echo "vt{$vt}_start_{$sq}_phase_q_deg_at_{$&tsv}ps = $&ph"
    end
*   f0, swings and phase in 50..60 ns, start amplitude in 0.15..1 ns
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
