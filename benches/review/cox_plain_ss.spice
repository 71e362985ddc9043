*-----------------------------------------------------------------------
* cox_plain_ss.spice  Second-review case 4, cox=0 with plain C, ss
*-----------------------------------------------------------------------
* Run in build/review/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/review/cox_plain_ss.spice
* kit corner
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
* spiral corner, locked limits
.param spiral_rsh=0.0145 spiral_cscale=1.23
.include cox_plain.cir
.end
