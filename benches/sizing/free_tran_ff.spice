* free_tran_ff: first-sizing free-running check of ilfd_core at ff (see free_tran.cir)
* Run from a folder under build/sizing/ holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/free_tran_ff.spice
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
* spiral corner parameters as set by the locked limits for ff
.param spiral_rsh=0.0075 spiral_cscale=0.77
.include free_tran.cir
.end
