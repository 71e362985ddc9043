* cox_plain_ss: second review, case 4 (cox=0 drops the oxide C corner and substrate loss): ilfd_core with cox=1 spirals against cox=0 plus plain C to VSS, ss, VTUNE 0 (see cox_plain.cir)
* Run from build/review/run (holding the kit's .spiceinit) with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/review/cox_plain_ss.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
* spiral corner parameters as set by the locked limits for ss
.param spiral_rsh=0.0145 spiral_cscale=1.23
.include cox_plain.cir
.end
