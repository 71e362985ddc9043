* quad_start_tt: second review, case 2 (second quadrature mode): ilfd_core started at full amplitude in each quadrature sequence, tt, VTUNE 0 and 1.2 V (see quad_start.cir)
* Run from build/review/run (holding the kit's .spiceinit) with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/review/quad_start_tt.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* spiral corner parameters as set by the locked limits for tt
.param spiral_rsh=0.011 spiral_cscale=1.0
.include quad_start.cir
.end
