* quad_start_ff: second review, case 2 (second quadrature mode): ilfd_core started at full amplitude in each quadrature sequence, ff, VTUNE 0 and 1.2 V (see quad_start.cir)
* Run from build/review/run (holding the kit's .spiceinit) with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/review/quad_start_ff.spice
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
* spiral corner parameters as set by the locked limits for ff
.param spiral_rsh=0.0075 spiral_cscale=0.77
.include quad_start.cir
.end
