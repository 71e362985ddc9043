*-----------------------------------------------------------------------
* cox_plain.cir  Second-review case 4, cox=0 with plain C
*-----------------------------------------------------------------------
* cplain is the model's own oxide C per end at spiral_cscale = 1 for the tank
* spiral (13.24 fF, half of Spiral.c_oxide_f) and is not scaled with the corner.
.include ../../cells/ilfd_core/ilfd_core.spice
.include ../../models/spiral.lib
.include ilfd_core_study.cir

.param vdd=1.2 vtune=0 ibias=100u cplain=13.24f

VDD vdd 0 dc {vdd}
VTUNE vtune 0 dc {vtune}

* a: ilfd_core as rendered, spirals with cox=1
IBA vdd iba dc {ibias}
XA vdd 0 rfina vtune iba ipa ima qpa qma ilfd_core
* b: study copy, cox=0 and a plain C from each spiral end to VSS
IBB vdd ibb dc {ibias}
XB vdd 0 rfinb vtune ibb ipb imb qpb qmb ilfd_core_study spcox=0 cplain={cplain}

* RFIN ports without signal
RSA rfina 0 50
RSB rfinb 0 50
* next-stage loads, 20 fF per output
CLIPA ipa 0 20f
CLIMA ima 0 20f
CLQPA qpa 0 20f
CLQMA qma 0 20f
CLIPB ipb 0 20f
CLIMB imb 0 20f
CLQPB qpb 0 20f
CLQMB qmb 0 20f
* start kicks, 50 uA for 0.2 ns
IKIA ipa ima pulse(0 50u 0.1n 10p 10p 0.2n 1)
IKQA qpa qma pulse(0 50u 0.12n 10p 10p 0.2n 1)
IKIB ipb imb pulse(0 50u 0.1n 10p 10p 0.2n 1)
IKQB qpb qmb pulse(0 50u 0.12n 10p 10p 0.2n 1)

.control
set noaskquit
set num_threads=1
save ipa ima qpa qma ipb imb qpb qmb
tran 1p 30n 0 1p
* oxide C per end in a and b, plain C in b
let cox_a = @c.xa.xl1.c1[capacitance]
let cox_b = @c.xb.xl1.c1[capacitance]
let cplain_b = @c.xb.cxm1[capacitance]
echo "a_cox_per_end_farad = $&cox_a"
echo "b_cox_per_end_farad = $&cox_b"
echo "b_cplain_per_end_farad = $&cplain_b"
foreach n a b
*   f0, swings and Q phase in 20..30 ns, I swing in 28..30 ns to check settling
  let vi = v(ip$n) - v(im$n)
  let vq = v(qp$n) - v(qm$n)
  meas tran t1 when vi=0 rise=1 from=20n
  meas tran t21 when vi=0 rise=21 from=20n
  meas tran tq when vq=0 rise=1 from=t1
  meas tran vimax max vi from=20n to=30n
  meas tran vimin min vi from=20n to=30n
  meas tran vqmax max vq from=20n to=30n
  meas tran vqmin min vq from=20n to=30n
  meas tran vimax2 max vi from=28n to=30n
  meas tran vimin2 min vi from=28n to=30n
  let f0_ghz = 20/(t21 - t1)/1e9
  let swing_i = (vimax - vimin)/2
  let swing_q = (vqmax - vqmin)/2
  let swing_i_late = (vimax2 - vimin2)/2
  let phase_q_deg = 360 - (tq - t1)*20/(t21 - t1)*360
  let f0_$n = f0_ghz
  let sw_$n = swing_i
  echo "{$n}_f0_ghz = $&f0_ghz"
  echo "{$n}_swing_i_v = $&swing_i"
  echo "{$n}_swing_q_v = $&swing_q"
  echo "{$n}_swing_i_28_30ns_v = $&swing_i_late"
  echo "{$n}_phase_q_deg = $&phase_q_deg"
end
* b against a
let df_pct = (f0_b/f0_a - 1)*100
let dswing_v = sw_b - sw_a
let dswing_pct = (sw_b/sw_a - 1)*100
echo "b_minus_a_f0_pct = $&df_pct"
echo "b_minus_a_swing_i_v = $&dswing_v"
echo "b_minus_a_swing_i_pct = $&dswing_pct"
.endc
