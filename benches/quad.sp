*-----------------------------------------------------------------------
* quad.sp  Quadrature testbench of ilfd_core, locked at VTUNE 0.6 V
*-----------------------------------------------------------------------
* Run by signoff (bench quad), which supplies models, corner and cells.
* dapsize.measure reads the records quad_pre.dat and quad_inj.dat.

.param vrf=0 fin=45e9 ik=12m
* f0 guessed for the quarter-period kick delay only
.param f0guess = 11.5e9
.param tq4     = {0.25/f0guess}

VDD vdd 0 dc {vdd}
VTUNE vtune 0 dc 0.6
IB vdd ib dc 100u
X1 vdd 0 rfin vtune ib ip im qp qm ilfd_core
* RFIN port, 0 dBm available behind 50 ohm (0.6325 V open circuit)
RS rfin rf 50
VRF rf 0 dc 0 sin(0 {vrf} {fin} 0 0 0)
* next-stage loads
CLIP ip 0 20f
CLIM im 0 20f
CLQP qp 0 20f
CLQM qm 0 20f
* start kicks of 72 fC, Q a quarter period behind I (designed sequence)
IKI ip im pulse(0 {ik} 0.1n 1p 1p 5p 1)
IKQ qp qm pulse(0 {ik} {0.1n + tq4} 1p 1p 5p 1)

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames

* timing, echoed for dapsize.measure
set pre_from_ns = 10
set pre_stop_ns = 15
set inject_ns = 40
set dead_v = 0.01
echo "pre_from_ns = $pre_from_ns"
echo "pre_stop_ns = $pre_stop_ns"
echo "inject_ns = $inject_ns"
echo "dead_v = $dead_v"

* free-running preamble
alterparam vrf = 0
reset
save ip im qp qm
tran 1p {$pre_stop_ns}n 0 1p
let vi = v(ip) - v(im)
let vq = v(qp) - v(qm)
wrdata quad_pre.dat vi vq

* f0 from the rising zero crossings from pre_from_ns on
* Use vector arithmetic, not meas, because a meas on a dead core is an
* error that voids the run instead of printing a failing figure.
let n1 = length(time) - 1
let n2 = length(time) - 2
let va = vi[0,$&n2]
let vb = vi[1,$&n1]
let ta = time[0,$&n2]
let tb = time[1,$&n1]
let edge = (va le 0)*(vb gt 0)
let tc = ta - va*(tb - ta)/(vb - va + (edge eq 0))
let win = (ta ge {$pre_from_ns}n)*(tb lt {$pre_stop_ns}n)
let up = edge*(tc ge {$pre_from_ns}n)*(tc lt {$pre_stop_ns}n)
let nup = mean(up)*length(up)
let tfirst = vecmin(tc*up + 1*(up eq 0))
let tlast = vecmax(tc*up)
let half = (vecmax(va*win) - vecmin(va*win))/2
* a core that swings less than dead_v is dead, injected at a fixed 45 GHz,
* and fails the proof of lock
let f0 = 11.25e9
let f0g = 0
if (nup ge 3) and (half ge $dead_v)
  let f0 = (nup - 1)/(tlast - tfirst)
  let f0g = f0/1e9
end
let fin4 = 4*f0
echo "f0_pre_ghz = $&f0g"
set fin = "$&fin4"
echo "fin_hz = $fin"
destroy all

* injected at 4 f0
alterparam vrf = 0.6325
alterparam fin = $fin
reset
save ip im qp qm vdd vdd#branch
tran 1p {$inject_ns}n 0 1p
let vi = v(ip) - v(im)
let vq = v(qp) - v(qm)
let idd = -i(vdd)
wrdata quad_inj.dat vi vq vdd idd
destroy all
.endc
.end
