* cox_plain_tt: second review, case 4 (cox=0 drops the oxide C corner and substrate loss): ilfd_core with cox=1 spirals against cox=0 plus plain C to VSS, tt, VTUNE 0 (see cox_plain.cir)
* Run from build/review/run (holding the kit's .spiceinit) with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/review/cox_plain_tt.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* spiral corner parameters as set by the locked limits for tt
.param spiral_rsh=0.011 spiral_cscale=1.0
.include cox_plain.cir
.end
