*-----------------------------------------------------------------------
* varactor_cv_tt.spice  Small-signal C of one tank varactor at tt
*-----------------------------------------------------------------------
* Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/varactor_cv_tt.spice
* kit corner
.lib cornerMOSlv.lib mos_tt
.include varactor_cv.cir
.end
