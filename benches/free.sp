*-----------------------------------------------------------------------
* free.sp  Free-running testbench of ilfd_core
*-----------------------------------------------------------------------
* Run by signoff (bench free), which supplies models, corner and cells.
* dapsize.measure reads the records free_*.dat that each run writes here.

.param vtstart=0 vtend=0 qsign=1 ik=12m tramp0=30n tramp1=70n
* f0 guessed for the quarter-period kick delay only
.param f0guess = {10.85e9 + vtstart/1.2*1.3e9}
.param tq4     = {0.25/f0guess}

VDD vdd 0 dc {vdd}
VTUNE vtune 0 pwl(0 {vtstart} {tramp0} {vtstart} {tramp1} {vtend})
IB vdd ib dc 100u
X1 vdd 0 rfin vtune ib ip im qp qm ilfd_core
* RFIN port without signal
RS rfin 0 50
* next-stage loads
CLIP ip 0 20f
CLIM im 0 20f
CLQP qp 0 20f
CLQM qm 0 20f
* start kicks of 72 fC, into I at 0.1 ns and into Q a quarter period later
* Kick both outputs, because a voltage-only .ic leaves the tank currents at
* DC and selects neither sequence. qsign = 1 starts Q behind I (designed).
IKI ip im pulse(0 {ik} 0.1n 1p 1p 5p 1)
IKQ qp qm pulse(0 {qsign*ik} {0.1n + tq4} 1p 1p 5p 1)

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames

* timing, echoed for dapsize.measure
set start_ns = 30
set window_ns = 5
set ramp_from_ns = 30
set ramp_to_ns = 70
set stop_ns = 75
echo "start_ns = $start_ns"
echo "window_ns = $window_ns"
echo "ramp_from_ns = $ramp_from_ns"
echo "ramp_to_ns = $ramp_to_ns"
echo "stop_ns = $stop_ns"
alterparam tramp0 = {$ramp_from_ns}n
alterparam tramp1 = {$ramp_to_ns}n

* designed start at VTUNE 0, then the ramp to 1.2 V
alterparam vtstart = 0
alterparam vtend = 1.2
alterparam qsign = 1
reset
save ip im qp qm vtune vdd vdd#branch
tran 1p {$stop_ns}n 0 1p
let vi = v(ip) - v(im)
let vq = v(qp) - v(qm)
let vt = v(vtune)
let idd = -i(vdd)
wrdata free_ramp.dat vi vq vt vdd idd
destroy all

* the other three starts
foreach k 1 2 3
  if $k = 1
    set run = v0_lead
    alterparam vtstart = 0
    alterparam vtend = 0
    alterparam qsign = -1
  end
  if $k = 2
    set run = v12_lag
    alterparam vtstart = 1.2
    alterparam vtend = 1.2
    alterparam qsign = 1
  end
  if $k = 3
    set run = v12_lead
    alterparam vtstart = 1.2
    alterparam vtend = 1.2
    alterparam qsign = -1
  end
  reset
  save ip im qp qm vtune vdd vdd#branch
  tran 1p {$start_ns}n 0 1p
  let vi = v(ip) - v(im)
  let vq = v(qp) - v(qm)
  let vt = v(vtune)
  let idd = -i(vdd)
  wrdata free_{$run}.dat vi vq vt vdd idd
  destroy all
end
.endc
.end
