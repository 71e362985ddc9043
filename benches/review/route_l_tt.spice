*-----------------------------------------------------------------------
* route_l_tt.spice  Second-review case 1, route inductance at tt
*-----------------------------------------------------------------------
* Run in build/review/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/review/route_l_tt.spice
* kit corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* spiral corner, locked limits
.param spiral_rsh=0.011 spiral_cscale=1.0
.include ../../cells/ilfd_core/ilfd_core.spice
.include ../../models/spiral.lib
.include ilfd_core_study.cir

.param vdd=1.2 vtune=0.6 ibias=100u lroute=31p

VDD vdd 0 dc {vdd}
VTUNE vtune 0 dc {vtune}

* n1: ilfd_core as rendered, the spiral model holds the PCell leads
IB1 vdd ib1 dc {ibias}
X1 vdd 0 rfin1 vtune ib1 ip1 im1 qp1 qm1 ilfd_core
* n2: study copy with an ideal route L from each spiral's m pin to its output
* lroute = 31 pH stands for the 60 um TopMetal2 route that First hand sizing,
* Section 2.5, assumes.
IB2 vdd ib2 dc {ibias}
X2 vdd 0 rfin2 vtune ib2 ip2 im2 qp2 qm2 ilfd_core_study lroute={lroute}
* n3: study copy without route, must equal n1
IB3 vdd ib3 dc {ibias}
X3 vdd 0 rfin3 vtune ib3 ip3 im3 qp3 qm3 ilfd_core_study lroute=0

* RFIN ports without signal
RS1 rfin1 0 50
RS2 rfin2 0 50
RS3 rfin3 0 50
* next-stage loads, 20 fF per output
CLIP1 ip1 0 20f
CLIM1 im1 0 20f
CLQP1 qp1 0 20f
CLQM1 qm1 0 20f
CLIP2 ip2 0 20f
CLIM2 im2 0 20f
CLQP2 qp2 0 20f
CLQM2 qm2 0 20f
CLIP3 ip3 0 20f
CLIM3 im3 0 20f
CLQP3 qp3 0 20f
CLQM3 qm3 0 20f
* start kicks, 50 uA for 0.2 ns
IKI1 ip1 im1 pulse(0 50u 0.1n 10p 10p 0.2n 1)
IKQ1 qp1 qm1 pulse(0 50u 0.12n 10p 10p 0.2n 1)
IKI2 ip2 im2 pulse(0 50u 0.1n 10p 10p 0.2n 1)
IKQ2 qp2 qm2 pulse(0 50u 0.12n 10p 10p 0.2n 1)
IKI3 ip3 im3 pulse(0 50u 0.1n 10p 10p 0.2n 1)
IKQ3 qp3 qm3 pulse(0 50u 0.12n 10p 10p 0.2n 1)

.control
set noaskquit
set num_threads=1
save ip1 im1 qp1 qm1 ip2 im2 qp2 qm2 ip3 im3 qp3 qm3
tran 1p 30n 0 1p
foreach n 1 2 3
*   f0, swings and Q phase in 20..30 ns
  let vi = v(ip$n) - v(im$n)
  let vq = v(qp$n) - v(qm$n)
  meas tran t1 when vi=0 rise=1 from=20n
  meas tran t21 when vi=0 rise=21 from=20n
  meas tran tq when vq=0 rise=1 from=t1
  meas tran vimax max vi from=20n to=30n
  meas tran vimin min vi from=20n to=30n
  meas tran vqmax max vq from=20n to=30n
  meas tran vqmin min vq from=20n to=30n
  let f0_ghz = 20/(t21 - t1)/1e9
  let f0_ghz_$n = f0_ghz
  let swing_i = (vimax - vimin)/2
  let swing_q = (vqmax - vqmin)/2
  let phase_q_deg = 360 - (tq - t1)*20/(t21 - t1)*360
  echo "n{$n}_f0_ghz = $&f0_ghz"
  echo "n{$n}_swing_i_v = $&swing_i"
  echo "n{$n}_swing_q_v = $&swing_q"
  echo "n{$n}_phase_q_deg = $&phase_q_deg"
end
* f0 shift of n2 and n3 against n1, and the formula estimate
let shift_pct = (f0_ghz_2/f0_ghz_1 - 1)*100
let copy_check_pct = (f0_ghz_3/f0_ghz_1 - 1)*100
let formula_pct = (sqrt(398.8/429.7) - 1)*100
echo "route_f0_shift_pct = $&shift_pct"
echo "formula_f0_shift_pct = $&formula_pct"
echo "copy_check_f0_pct = $&copy_check_pct"
.endc
.end
