*-----------------------------------------------------------------------
* varactor_cv_ff.spice  Small-signal C of one tank varactor at ff
*-----------------------------------------------------------------------
* Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/varactor_cv_ff.spice
* kit corner
.lib cornerMOSlv.lib mos_ff
.include varactor_cv.cir
.end
