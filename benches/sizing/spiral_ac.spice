*-----------------------------------------------------------------------
* spiral_ac.spice  AC run of the inductor2 model at 11.25 GHz
*-----------------------------------------------------------------------
* Run in build/sizing/run:
*   ngspice -b ../../../benches/sizing/spiral_ac.spice
.include ../../models/spiral.lib
.param spiral_rsh=0.011 spiral_cscale=1

* tank spiral, series branch alone (cox=0)
X1 p1 0 0 inductor2 w=4u s=2.1u d=45u nr_r=2 cox=0
V1 p1 0 dc 0 ac 1
* tank spiral, full model, one end and the substrate at AC ground
X2 p2 0 0 inductor2 w=4u s=2.1u d=45u nr_r=2 cox=1
V2 p2 0 dc 0 ac 1
* kit PCell default geometry, series branch
* The PCell states lEstim 33.303 pH and rEstim 577.7 mohm for this geometry only.
X3 p3 0 0 inductor2 w=2u s=2.1u d=15.48u nr_r=1 cox=0
V3 p3 0 dc 0 ac 1

.control
set noaskquit
set num_threads=1
* --- tt, locked limits ------------------------------------------------
alterparam spiral_rsh = 0.011
alterparam spiral_cscale = 1
reset
ac lin 1 11.25e9 11.25e9
let w0 = 2*pi*11.25e9
let z1 = -1/i(v1)
let z2 = -1/i(v2)
let z3 = -1/i(v3)
let ls_ph = imag(z1)/w0*1e12
let rs_ohm = real(z1)
let leff_ph = imag(z2)/w0*1e12
let q = imag(z2)/real(z2)
let rp_ohm = (real(z2)^2 + imag(z2)^2)/real(z2)
let ldef_ph = imag(z3)/w0*1e12
let rdef_ohm = real(z3)
echo "tt_spiral_ls_ph = $&ls_ph"
echo "tt_spiral_rs_ohm = $&rs_ohm"
echo "tt_spiral_leff_ph = $&leff_ph"
echo "tt_spiral_q = $&q"
echo "tt_spiral_rp_ohm = $&rp_ohm"
echo "tt_default_ls_ph = $&ldef_ph"
echo "tt_default_rs_ohm = $&rdef_ohm"
destroy all
* --- ff, locked limits ------------------------------------------------
alterparam spiral_rsh = 0.0075
alterparam spiral_cscale = 0.77
reset
ac lin 1 11.25e9 11.25e9
let w0 = 2*pi*11.25e9
let z1 = -1/i(v1)
let z2 = -1/i(v2)
let z3 = -1/i(v3)
let ls_ph = imag(z1)/w0*1e12
let rs_ohm = real(z1)
let leff_ph = imag(z2)/w0*1e12
let q = imag(z2)/real(z2)
let rp_ohm = (real(z2)^2 + imag(z2)^2)/real(z2)
let ldef_ph = imag(z3)/w0*1e12
let rdef_ohm = real(z3)
echo "ff_spiral_ls_ph = $&ls_ph"
echo "ff_spiral_rs_ohm = $&rs_ohm"
echo "ff_spiral_leff_ph = $&leff_ph"
echo "ff_spiral_q = $&q"
echo "ff_spiral_rp_ohm = $&rp_ohm"
echo "ff_default_ls_ph = $&ldef_ph"
echo "ff_default_rs_ohm = $&rdef_ohm"
destroy all
* --- ss, locked limits ------------------------------------------------
alterparam spiral_rsh = 0.0145
alterparam spiral_cscale = 1.23
reset
ac lin 1 11.25e9 11.25e9
let w0 = 2*pi*11.25e9
let z1 = -1/i(v1)
let z2 = -1/i(v2)
let z3 = -1/i(v3)
let ls_ph = imag(z1)/w0*1e12
let rs_ohm = real(z1)
let leff_ph = imag(z2)/w0*1e12
let q = imag(z2)/real(z2)
let rp_ohm = (real(z2)^2 + imag(z2)^2)/real(z2)
let ldef_ph = imag(z3)/w0*1e12
let rdef_ohm = real(z3)
echo "ss_spiral_ls_ph = $&ls_ph"
echo "ss_spiral_rs_ohm = $&rs_ohm"
echo "ss_spiral_leff_ph = $&leff_ph"
echo "ss_spiral_q = $&q"
echo "ss_spiral_rp_ohm = $&rp_ohm"
echo "ss_default_ls_ph = $&ldef_ph"
echo "ss_default_rs_ohm = $&rdef_ohm"
destroy all
.endc
.end
