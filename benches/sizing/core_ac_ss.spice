*-----------------------------------------------------------------------
* core_ac_ss.spice  Core operating point and admittances at ss
*-----------------------------------------------------------------------
* Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/core_ac_ss.spice
* kit corner
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
* spiral corner, locked limits
.param spiral_rsh=0.0145 spiral_cscale=1.23
.include core_ac.cir
.end
