*-----------------------------------------------------------------------
* free_tran_ss.spice  Free-running check of ilfd_core at ss
*-----------------------------------------------------------------------
* Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/free_tran_ss.spice
* kit corner
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
* spiral corner, locked limits
.param spiral_rsh=0.0145 spiral_cscale=1.23
.include free_tran.cir
.end
