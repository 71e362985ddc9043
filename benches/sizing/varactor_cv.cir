* varactor_cv.cir: body of the varactor C-V bench, included by varactor_cv_tt.spice,
* varactor_cv_ff.spice, varactor_cv_ss.spice. One varactor as in cells/qvco_core/sizing.json
* (group "varactor": sg13_lv_pmos w=28u l=0.5u ng=14): gate on the output node at DC VDD
* = 1.2 V with a 1 V AC probe, drain, source and body on VTUNE. C = Im(Y)/(2 pi f) at
* 11.25 GHz, small signal, per VTUNE from 0 to 1.2 V; Q = Im(Y)/Re(Y) as the kit model
* gives it (no gate or well resistance in it: a model figure, not the silicon's).
.param wv=28u lv=0.5u ngv=14
XMV vt out vt vt sg13_lv_pmos w={wv} l={lv} ng={ngv} m=1
VOUT out 0 dc 1.2 ac 1
VT vt 0 dc 0

.control
set noaskquit
set num_threads=1
foreach vtn 0 0.3 0.6 0.9 1.2
  alter vt dc = $vtn
  ac lin 1 11.25e9 11.25e9
  let y = -i(vout)
  let c_ff = imag(y)/(2*pi*11.25e9)*1e15
  let q = imag(y)/real(y)
  echo "var_c_ff_vt{$vtn} = $&c_ff"
  echo "var_q_vt{$vtn} = $&q"
  destroy all
end
.endc
