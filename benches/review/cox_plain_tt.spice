*-----------------------------------------------------------------------
* cox_plain_tt.spice  Second-review case 4, cox=0 with plain C, tt
*-----------------------------------------------------------------------
* Run in build/review/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/review/cox_plain_tt.spice
* kit corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* spiral corner, locked limits
.param spiral_rsh=0.011 spiral_cscale=1.0
.include cox_plain.cir
.end
