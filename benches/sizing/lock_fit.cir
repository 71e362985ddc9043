*-----------------------------------------------------------------------
* lock_fit.cir  Lock range and node A drive of two input matches
*-----------------------------------------------------------------------
* Characterisation outside CI. form = 1 is the cell's series match, C1 then L5
* into node A, and form = 2 the L-section, L5 shunt at RFIN and C1 in series
* into node A. The driver lock_fit.py sets the form and f_in of single runs,
* and can set VTUNE and the source amplitude (default 0.6325 V, 0 dBm):
*   ngspice -D lock_form=2 -D lock_fin=47.5e9 -b lock_fit_tt.spice
*   ngspice -D lock_form=1 -D lock_vtune=0 -D lock_vrf=0.2 -b lock_fit_ss.spice
.include ../../cells/ilfd_core/ilfd_core.spice
.include ../../models/spiral.lib

.param vdd=1.2 vtune=0.6 ibias=100u form=1 vrf=0.6325 ik=12m
* quarter period of the kick, f0 estimated as 11.93 GHz at VTUNE 0.6 V
.param f0est = 11.931e9
.param tq4   = {0.25/f0est}
.param fin   = {4*f0est}

*-----------------------------------------------------------------------
* study copy of ilfd_core with a probe into node A
*-----------------------------------------------------------------------
* Bench only, not a cell. Form 1 holds the same instances and values as the
* rendered ilfd_core. VPA carries the match current into node A.
.subckt ilfd_lock VDD VSS RFIN VTUNE IBIAS IP IM QP QM
XCORE VSS A VTUNE IBIAS IP IM QP QM qvco_core
* tank spirals and fixed caps
XL1 VDD IP VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox=1
XL2 VDD IM VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox=1
XL3 VDD QP VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox=1
XL4 VDD QM VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox=1
XCF1 IP VSS cap_cmim w=6.1u l=6.1u m=1
XCF2 IM VSS cap_cmim w=6.1u l=6.1u m=1
XCF3 QP VSS cap_cmim w=6.1u l=6.1u m=1
XCF4 QM VSS cap_cmim w=6.1u l=6.1u m=1
* input match
.if (form == 1)
XC1 RFIN NM cap_cmim w=17.35u l=17.35u m=1
XL5 NM NA VSS inductor2 w=2u s=2.1u d=15.48u nr_r=1 cox=1
.else
XL5 RFIN VSS VSS inductor2 w=2u s=2.1u d=15.48u nr_r=1 cox=1
XC1 RFIN NA cap_cmim w=17.95u l=17.95u m=1
.endif
* node A probe
VPA NA A dc 0
.ends ilfd_lock

*-----------------------------------------------------------------------
* testbench
*-----------------------------------------------------------------------
VDD vdd 0 dc {vdd}
VTUNE vtune 0 dc {vtune}
IB vdd ib dc {ibias}
X1 vdd 0 rfin vtune ib ip im qp qm ilfd_lock
* RFIN port, 50 ohm, 0 dBm available from t = 0
RS rfin rf 50
VRF rf 0 dc 0 ac {vrf} sin(0 {vrf} {fin} 0 0 0)
* next-stage loads, 20 fF per output
CLIP ip 0 20f
CLIM im 0 20f
CLQP qp 0 20f
CLQM qm 0 20f
* output grounds, set to 1 mohm for the AC run only
RGIP ip vdd 1e12
RGIM im vdd 1e12
RGQP qp vdd 1e12
RGQM qm vdd 1e12
* start kicks of 72 fC, Q 90 deg behind I, as quad_start.cir
IKI ip im pulse(0 {ik} 0.1n 1p 1p 5p 1)
IKQ qp qm pulse(0 {ik} {0.1n + tq4} 1p 1p 5p 1)

.control
set noaskquit
set num_threads=1

* --- run list ----------------------------------------------------------
if $?lock_form
  set forms = ( $lock_form )
else
  set forms = ( 1 2 )
end
* Run 160 ns, because near an edge a beat slower than 80 ns passes the lock
* test. Limit the step to 0.5 ps, because 1 ps lowers f0 by 460 ppm.
if $?lock_tstop
  set tstop = $lock_tstop
else
  set tstop = 160n
end
if $?lock_tmax
  set tmax = $lock_tmax
else
  set tmax = 0.5p
end
* source amplitude and VTUNE
if $?lock_vrf
  set drive = $lock_vrf
else
  set drive = 0.6325
end
if $?lock_vtune
  alterparam vtune = $lock_vtune
end

foreach fm $forms
  if $fm = 1
    set tag = series
  else
    set tag = lsec
  end
  alterparam form = $fm

  if $?lock_fin
    set fin = $lock_fin
  else
*   --- operating point, no oscillation --------------------------------
    alterparam vrf = $drive
    reset
    op
    let itail = @n.x1.xcore.xm9.nsg13_lv_nmos[ids]*1e3
    let va = v(x1.a)
    echo "{$tag}_op_itail_ma = $&itail"
    echo "{$tag}_op_va_v = $&va"
    destroy all

*   --- AC at 45 GHz, outputs AC-grounded, then free -------------------
    set name = {$tag}_ac_grounded
    foreach rg 1m 1e12
      alter rgip = $rg
      alter rgim = $rg
      alter rgqp = $rg
      alter rgqm = $rg
      ac lin 1 45e9 45e9
      let ia = abs(i(v.x1.vpa))*1e3
      let iin = -i(vrf)
      let iin_ma = abs(iin)*1e3
      let zin = v(rfin)/iin
      let zin_re = real(zin)
      let zin_im = imag(zin)
      let gam = abs((zin - 50)/(zin + 50))
      echo "{$name}_ia_ma = $&ia"
      echo "{$name}_iin_ma = $&iin_ma"
      echo "{$name}_zin_re_ohm = $&zin_re"
      echo "{$name}_zin_im_ohm = $&zin_im"
      echo "{$name}_gamma = $&gam"
      set name = {$tag}_ac_free
      destroy all
    end

*   --- free-running f0, RF source off ---------------------------------
    alterparam vrf = 0
    reset
    save ip im qp qm
    tran 0.5p 30n 0 $tmax
    let vi = v(ip) - v(im)
    let vq = v(qp) - v(qm)
    meas tran t1 when vi=0 rise=1 from=20n
    meas tran t101 when vi=0 rise=101 from=20n
    meas tran tq when vq=0 rise=1 from=t1
    meas tran vimax max vi from=20n to=30n
    meas tran vimin min vi from=20n to=30n
    let f0 = 100/(t101 - t1)
    let f0_ghz = f0/1e9
    let swing = (vimax - vimin)/2
*   phase by which Q leads I, 270 = Q lags
    let phase_q = 360 - (tq - t1)*100/(t101 - t1)*360
    echo "{$tag}_f0_ghz = $&f0_ghz"
    echo "{$tag}_free_swing_i_v = $&swing"
    echo "{$tag}_free_phase_q_deg = $&phase_q"
    let fin4 = 4*f0
    set fin = "$&fin4"
    destroy all
  end

* --- injected transient ----------------------------------------------
* windows W1, W2 of nw output cycles each, ending at tstop
  alterparam vrf = $drive
  alterparam fin = $fin
  reset
  save ip im qp qm v.x1.vpa#branch @n.x1.xcore.xm9.nsg13_lv_nmos[ids]
  tran 0.5p $tstop 0 $tmax
  let vi = v(ip) - v(im)
  let vq = v(qp) - v(qm)
  let ia = i(v.x1.vpa)
  let itl = @n.x1.xcore.xm9.nsg13_lv_nmos[ids]
  linearize vi vq ia itl
  let ts = $tstop
  let fi = $fin
  let fo = fi/4
  let nw = floor(8n*fo)
  let tw1 = ts - 2*nw/fo
  let tw2 = ts - nw/fo
  let m1 = (time ge tw1)*(time lt tw2)
  let m2 = time ge tw2

* output frequency over W1 and W2, rising zero crossings
  let ta = 0
  let tb = -1
  meas tran ta when vi=0 rise=1 from=$&tw1
  meas tran tb when vi=0 rise=last from=$&tw1
  meas tran vimax max vi from=$&tw2 to=$tstop
  meas tran vimin min vi from=$&tw2 to=$tstop
  let n1 = length(time) - 1
  let n2 = length(time) - 2
  let v0 = vi[0,$&n2]
  let v1 = vi[1,$&n1]
  let t1 = time[1,$&n1]
  let nrise = mean((v0 le 0)*(v1 gt 0)*(t1 ge ta))*length(v0)
  let fout = (nrise - 1)/(tb - ta)
  let ferr_ppm = (fout/fo - 1)*1e6
  let swing_i = (vimax - vimin)/2

* DFT of the f_in and f_in/4 components
  let ca = mean(ia*cos(2*pi*fi*time)*m2)/mean(m2)
  let sa = mean(ia*sin(2*pi*fi*time)*m2)/mean(m2)
  let ia_ma = 2*abs(sa + j(ca))*1e3
  let ci1 = mean(vi*cos(2*pi*fo*time)*m1)/mean(m1)
  let si1 = mean(vi*sin(2*pi*fo*time)*m1)/mean(m1)
  let ci2 = mean(vi*cos(2*pi*fo*time)*m2)/mean(m2)
  let si2 = mean(vi*sin(2*pi*fo*time)*m2)/mean(m2)
  let cq2 = mean(vq*cos(2*pi*fo*time)*m2)/mean(m2)
  let sq2 = mean(vq*sin(2*pi*fo*time)*m2)/mean(m2)
  let zi1 = si1 + j(ci1)
  let zi2 = si2 + j(ci2)
  let zq2 = sq2 + j(cq2)
  let itail_ma = mean(itl*(m1 + m2))/mean(m1 + m2)*1e3

* settling, largest growth of the phase step per window over the second half
  let nq = floor(4n*fo)
  let tq = nq/fo
  let nk = floor(ts/2/tq)
  let k = 0
  let grow = -1
  let stepp = 0
  let zp = 1
  while k le nk
    let te = ts - (nk - k)*tq
    let mk = (time ge te - tq)*(time lt te)
    let ck = mean(vi*cos(2*pi*fo*time)*mk)/mean(mk)
    let sk = mean(vi*sin(2*pi*fo*time)*mk)/mean(mk)
    let zk = sk + j(ck)
    let stepk = abs(ph(zk/zp))*180/pi
    if k gt 1
      let dg = stepk - stepp
      let grow = grow + (dg - grow)*(dg gt grow)
    end
    let stepp = stepk
    let zp = zk
    let k = k + 1
  end

* phase of I against sin(2 pi fin t / 4), Q against I
  let ph1 = ph(zi1)*180/pi
  let ph2 = ph(zi2)*180/pi
  let dph = ph(zi2/zi1)*180/pi
  let phq = ph(zq2/zi2)*180/pi
  let ai = 2*abs(zi2)
  let fin_ghz = fi/1e9
  let fout_ghz = fout/1e9

* locked: fout within 0.05 % of fin/4, phase moves less than 10 deg
* between W1 and W2, and its step per window grows by no more than 0.1 deg
  let locked_windows = (abs(ferr_ppm) lt 500)*(abs(dph) lt 10)
  let locked = locked_windows*(grow lt 0.1)
  echo "{$tag}_fin_ghz = $&fin_ghz"
  echo "{$tag}_ia_fin_ma = $&ia_ma"
  echo "{$tag}_itail_ma = $&itail_ma"
  echo "{$tag}_fout_ghz = $&fout_ghz"
  echo "{$tag}_ferr_ppm = $&ferr_ppm"
  echo "{$tag}_swing_i_v = $&swing_i"
  echo "{$tag}_phase_w1_deg = $&ph1"
  echo "{$tag}_phase_w2_deg = $&ph2"
  echo "{$tag}_dphase_deg = $&dph"
  echo "{$tag}_phase_q_deg = $&phq"
  echo "{$tag}_amp_i_v = $&ai"
  echo "{$tag}_step_growth_deg = $&grow"
  echo "{$tag}_locked_windows = $&locked_windows"
  echo "{$tag}_locked = $&locked"
  destroy all
end
.endc
