*-----------------------------------------------------------------------
* quad_start_ff.spice  Second-review case 2, quadrature starts at ff
*-----------------------------------------------------------------------
* Run in build/review/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/review/quad_start_ff.spice
* kit corner
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
* spiral corner, locked limits
.param spiral_rsh=0.0075 spiral_cscale=0.77
.include quad_start.cir
.end
