* free_tran_ss: first-sizing free-running check of ilfd_core at ss (see free_tran.cir)
* Run from a folder under build/sizing/ holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/free_tran_ss.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
* spiral corner parameters as set by the locked limits for ss
.param spiral_rsh=0.0145 spiral_cscale=1.23
.include free_tran.cir
.end
