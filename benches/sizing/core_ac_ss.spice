* core_ac_ss: first-sizing op and small-signal bench of the divider core at ss
* Run from a folder under build/sizing/ holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/core_ac_ss.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
* spiral corner parameters as set by the locked limits for ss
.param spiral_rsh=0.0145 spiral_cscale=1.23
.include core_ac.cir
.end
