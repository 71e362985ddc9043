* free_tran_tt: first-sizing free-running check of ilfd_core at tt (see free_tran.cir)
* Run from a folder under build/sizing/ holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/free_tran_tt.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* spiral corner parameters as set by the locked limits for tt
.param spiral_rsh=0.011 spiral_cscale=1.0
.include free_tran.cir
.end
