*-----------------------------------------------------------------------
* core_ac.cir  Core operating point, node A and mode admittances
*-----------------------------------------------------------------------
* Y1 at IP of X1 is the admittance of the whole tank node in the quadrature mode,
* Y2 at IP of X2 that of the core alone, so the tank's is Y1 - Y2.
.include ../../cells/ilfd_core/ilfd_core.spice
.include ../../models/spiral.lib

.param vdd=1.2 vtune=0.6 ibias=100u

VDD vdd 0 dc {vdd}
VTUNE vtune 0 dc {vtune}

* --- X1, ilfd_core with its outputs driven ----------------------------
IB1 vdd ib1 dc {ibias}
X1 vdd 0 rfin1 vtune ib1 ip1 im1 qp1 qm1 ilfd_core
* RFIN port, 50 ohm
RS1 rfin1 rf1 50
VRF rf1 0 dc 0 ac 0
* outputs at DC VDD, AC in the quadrature mode
VIP1 ip1 0 dc {vdd} ac 1 0
VIM1 im1 0 dc {vdd} ac 1 180
VQP1 qp1 0 dc {vdd} ac 1 90
VQM1 qm1 0 dc {vdd} ac 1 270
* next-stage loads, 20 fF per output
CLIP1 ip1 0 20f
CLIM1 im1 0 20f
CLQP1 qp1 0 20f
CLQM1 qm1 0 20f

* --- X2, qvco_core alone with its outputs driven ----------------------
IB2 vdd ib2 dc {ibias}
X2 0 a2 vtune ib2 ip2 im2 qp2 qm2 qvco_core
* outputs at DC VDD, AC in the quadrature mode
VIP2 ip2 0 dc {vdd} ac 1 0
VIM2 im2 0 dc {vdd} ac 1 180
VQP2 qp2 0 dc {vdd} ac 1 90
VQM2 qm2 0 dc {vdd} ac 1 270
* node A probe, driven in its own run
IA2 0 a2 dc 0 ac 0

.control
set noaskquit
set num_threads=1
* --- operating point of X2 --------------------------------------------
op
let vA = v(a2)
let itail = @n.x2.xm9.nsg13_lv_nmos[ids]
let imirror = @n.x2.xm10.nsg13_lv_nmos[ids]
let i1 = @n.x2.xm1.nsg13_lv_nmos[ids]
let i5 = @n.x2.xm5.nsg13_lv_nmos[ids]
let gm1 = @n.x2.xm1.nsg13_lv_nmos[gm]
let gm5 = @n.x2.xm5.nsg13_lv_nmos[gm]
let gds1 = @n.x2.xm1.nsg13_lv_nmos[gds]
let gds5 = @n.x2.xm5.nsg13_lv_nmos[gds]
let gdsd = gds1 + gds5
let vgs9 = v(x2.nb)
let vgs1 = 1.2 - v(a2)
let m_ratio = gm5/gm1
let gmid1 = gm1/i1
let icore = -(i(vip2) + i(vim2) + i(vqp2) + i(vqm2))
let p_mw = 1.2*(icore + 100e-6)*1e3
let itail_ma = itail*1e3
let i1_ma = i1*1e3
let i5_ma = i5*1e3
let gm1_ms = gm1*1e3
let gds1_ms = gds1*1e3
let gds5_ms = gds5*1e3
let gm5_ms = gm5*1e3
let ratio = itail/imirror
echo "op_vA_v = $&vA"
echo "op_vgs1_v = $&vgs1"
echo "op_vgs9_v = $&vgs9"
echo "op_itail_ma = $&itail_ma"
echo "op_mirror_ratio = $&ratio"
echo "op_id_core_ma = $&i1_ma"
echo "op_id_coupling_ma = $&i5_ma"
echo "op_gm_core_ms = $&gm1_ms"
echo "op_gm_coupling_ms = $&gm5_ms"
echo "op_gmid_core = $&gmid1"
echo "op_gds_core_ms = $&gds1_ms"
echo "op_gds_coupling_ms = $&gds5_ms"
echo "op_m = $&m_ratio"
echo "op_power_mw = $&p_mw"
set gdsd_v = "$&gdsd"

* --- node A impedance at 45 GHz ---------------------------------------
* outputs AC-grounded, 1 A into node A of X2, the port into RFIN of X1
* VRF 0.6325 V is the open-circuit amplitude of 0 dBm available from 50 ohm.
alter vip2 ac = 0
alter vim2 ac = 0
alter vqp2 ac = 0
alter vqm2 ac = 0
alter ia2 ac = 1
alter vip1 ac = 0
alter vim1 ac = 0
alter vqp1 ac = 0
alter vqm1 ac = 0
alter vrf ac = 0.6325
ac lin 1 45e9 45e9
* input impedance and current of X1
let iin = -i(vrf)
let zin = v(rfin1)/iin
let gam = abs((zin - 50)/(zin + 50))
let iin_ma = abs(iin)*1e3
let va_mv = abs(v(x1.a))*1e3
let zin_re = real(zin)
let zin_im = imag(zin)
echo "rf_zin_re_ohm = $&zin_re"
echo "rf_zin_im_ohm = $&zin_im"
echo "rf_gamma = $&gam"
echo "rf_iin_ma = $&iin_ma"
echo "rf_va_mv = $&va_mv"
* node A of X2
let za = v(a2)
let za_re = real(za)
let za_im = imag(za)
let ya = 1/za
let ca_ff = imag(ya)/(2*pi*45e9)*1e15
let ga_ms = real(ya)*1e3
echo "a_z_re_ohm = $&za_re"
echo "a_z_im_ohm = $&za_im"
echo "a_c_ff = $&ca_ff"
echo "a_g_ms = $&ga_ms"
destroy all
* outputs driven again
alter vip2 ac = 1
alter vim2 ac = 1
alter vqp2 ac = 1
alter vqm2 ac = 1
alter ia2 ac = 0
alter vip1 ac = 1
alter vim1 ac = 1
alter vqp1 ac = 1
alter vqm1 ac = 1
alter vrf ac = 0

* --- quadrature-mode admittance ---------------------------------------
* Q leading (+90), then Q lagging (-90)
foreach qph 90 -90
  alter vqp1 acphase = $qph
  alter vqm1 acphase = $qph + 180
  alter vqp2 acphase = $qph
  alter vqm2 acphase = $qph + 180
  foreach vt 0 0.6 1.2
    alter vtune dc = $vt
    ac lin 801 8e9 16e9
    let y1 = -i(vip1)
    let y2 = -i(vip2)
    let b1 = imag(y1)
    let g1 = real(y1)
    let g2 = real(y2)
    let gt = g1 - g2
    let c2 = imag(y2)/(2*pi*frequency)
*   f_osc where Im(Y1) = 0
    meas ac fosc when b1=0 cross=1
    meas ac g1_at find g1 at=fosc
    meas ac g2_at find g2 at=fosc
    meas ac gt_at find gt at=fosc
    meas ac c2_at find c2 at=fosc
    let fosc_ghz = fosc/1e9
    let ct_ff = c2_at*1e15
*   margin, core gm over the tank loss plus gds of M1 and M5
    let gloss = gt_at + $gdsd_v
    let margin = ($gdsd_v - g2_at)/gloss
    let rp = 1/gt_at
    let net = -g1_at*1e3
    echo "q{$qph}_vt{$vt}_fosc_ghz = $&fosc_ghz"
    echo "q{$qph}_vt{$vt}_margin = $&margin"
    echo "q{$qph}_vt{$vt}_rp_tank_ohm = $&rp"
    echo "q{$qph}_vt{$vt}_c_core_ff = $&ct_ff"
    echo "q{$qph}_vt{$vt}_gnet_ms = $&net"
    destroy all
  end
end
.endc
