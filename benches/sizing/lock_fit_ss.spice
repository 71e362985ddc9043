*-----------------------------------------------------------------------
* lock_fit_ss.spice  Lock range and node A drive at ss
*-----------------------------------------------------------------------
* Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -D lock_form=1 -D lock_vtune=0 -b ../../../benches/sizing/lock_fit_ss.spice
* kit corner
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
* spiral corner, locked limits
.param spiral_rsh=0.0145 spiral_cscale=1.23
.include lock_fit.cir
.end
