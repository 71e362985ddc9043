*-----------------------------------------------------------------------
* free_qs_tt.spice  Free bench at tt, quasi-static varactors
*-----------------------------------------------------------------------
* Quasi-static twin of free_rf_tt.spice on the committed netlist. From the
* checkout root, run in build/review/free_qs_tt with the kit's .spiceinit and
* PDK=ihp-sg13g2, and measure the records:
*   (cd build/review/free_qs_tt && ngspice -b ../../../benches/review/free_qs_tt.spice > run.log)
*   .venv/bin/python -m dapsize.measure free build/review/free_qs_tt
* kit corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* supply, temperature and spiral corner, as signoff sets them at tt
.temp 27
.param vdd=1.2
.param spiral_rsh=0.011 spiral_cscale=1.0
* cells and the free bench as committed
.include ../../cells/ilfd_core/ilfd_core.spice
.include ../../models/spiral.lib
.include ../free.sp
.end
