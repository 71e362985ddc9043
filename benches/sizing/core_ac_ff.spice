* core_ac_ff: first-sizing op and small-signal bench of the divider core at ff
* Run from a folder under build/sizing/ holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/core_ac_ff.spice
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
* spiral corner parameters as set by the locked limits for ff
.param spiral_rsh=0.0075 spiral_cscale=0.77
.include core_ac.cir
.end
