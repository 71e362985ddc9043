*-----------------------------------------------------------------------
* free_rf_tt.spice  Free bench at tt with RF-form varactors
*-----------------------------------------------------------------------
* From the checkout root, write the netlist copy, run in build/review/free_rf_tt
* with the kit's .spiceinit and PDK=ihp-sg13g2, and measure the records:
*   .venv/bin/python benches/review/rf_varactors.py
*   (cd build/review/free_rf_tt && ngspice -b ../../../benches/review/free_rf_tt.spice > run.log)
*   .venv/bin/python -m dapsize.measure free build/review/free_rf_tt
* The copy holds rfmode=1 on XMV1 to XMV4 only, so the core and coupling
* devices stay quasi-static. The varactors are drawn as plain devices, so this
* is a what-if of their model and not a figure of the drawn cell.
* kit corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* supply, temperature and spiral corner, as signoff sets them at tt
.temp 27
.param vdd=1.2
.param spiral_rsh=0.011 spiral_cscale=1.0
* cells and the free bench as committed
.include ../../build/review/rf_varactors/ilfd_core.spice
.include ../../models/spiral.lib
.include ../free.sp
.end
