*-----------------------------------------------------------------------
* lock_fit_tt.spice  Lock range and node A drive at tt
*-----------------------------------------------------------------------
* Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/lock_fit_tt.spice
* kit corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* spiral corner, locked limits
.param spiral_rsh=0.011 spiral_cscale=1.0
.include lock_fit.cir
.end
