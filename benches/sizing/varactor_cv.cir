*-----------------------------------------------------------------------
* varactor_cv.cir  Small-signal C and Q of one tank varactor
*-----------------------------------------------------------------------
* The kit model has no gate or well resistance, so Q is a model figure, not the
* silicon's.
* one varactor as sized in cells/qvco_core/sizing.json
.param wv=28u lv=0.5u ngv=14
XMV vt out vt vt sg13_lv_pmos w={wv} l={lv} ng={ngv} m=1
* gate at DC 1.2 V with a 1 V AC probe, the other terminals on VTUNE
VOUT out 0 dc 1.2 ac 1
VT vt 0 dc 0

.control
set noaskquit
set num_threads=1
foreach vtn 0 0.3 0.6 0.9 1.2
  alter vt dc = $vtn
  ac lin 1 11.25e9 11.25e9
*   C and Q at 11.25 GHz
  let y = -i(vout)
  let c_ff = imag(y)/(2*pi*11.25e9)*1e15
  let q = imag(y)/real(y)
  echo "var_c_ff_vt{$vtn} = $&c_ff"
  echo "var_q_vt{$vtn} = $&q"
  destroy all
end
.endc
