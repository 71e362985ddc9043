*-----------------------------------------------------------------------
* free_tran.cir  Free-running check of ilfd_core over VTUNE
*-----------------------------------------------------------------------
* A check of the hand sizing only, not a free bench: it has no proof of lock and
* a short window.
.include ../../cells/ilfd_core/ilfd_core.spice
.include ../../models/spiral.lib

.param vdd=1.2 vtune=0 ibias=100u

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
* start kicks, 50 uA for 0.2 ns
IKI ip im pulse(0 50u 0.1n 10p 10p 0.2n 1)
IKQ qp qm pulse(0 50u 0.12n 10p 10p 0.2n 1)

.control
set noaskquit
set num_threads=1
save ip im qp qm vdd#branch
foreach vt 0 0.6 1.2
  alter vtune dc = $vt
  tran 1p 30n 0 1p
*   f0 over 20 cycles, swings, Q phase and power in 20..30 ns
  let vi = v(ip) - v(im)
  let vq = v(qp) - v(qm)
  meas tran t1 when vi=0 rise=1 from=20n
  meas tran t21 when vi=0 rise=21 from=20n
  meas tran tq when vq=0 rise=1 from=t1
  meas tran vimax max vi from=20n to=30n
  meas tran vimin min vi from=20n to=30n
  meas tran vqmax max vq from=20n to=30n
  meas tran vqmin min vq from=20n to=30n
  meas tran iavg avg vdd#branch from=20n to=30n
  let f0_ghz = 20/(t21 - t1)/1e9
  let swing_i = (vimax - vimin)/2
  let swing_q = (vqmax - vqmin)/2
*   phase by which Q leads I, 90 = Q leads, 270 = Q lags
  let phase_q_deg = 360 - (tq - t1)*20/(t21 - t1)*360
*   mean supply power, IBIAS branch included
  let p_mw = -iavg*1.2e3
  echo "vt{$vt}_f0_ghz = $&f0_ghz"
  echo "vt{$vt}_swing_i_v = $&swing_i"
  echo "vt{$vt}_swing_q_v = $&swing_q"
  echo "vt{$vt}_phase_q_deg = $&phase_q_deg"
  echo "vt{$vt}_power_mw = $&p_mw"
  destroy all
end
.endc
