*-----------------------------------------------------------------------
* core_ac_ff.spice  Core operating point and admittances at ff
*-----------------------------------------------------------------------
* Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/core_ac_ff.spice
* kit corner
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
* spiral corner, locked limits
.param spiral_rsh=0.0075 spiral_cscale=0.77
.include core_ac.cir
.end
