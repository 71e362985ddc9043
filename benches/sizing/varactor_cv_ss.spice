*-----------------------------------------------------------------------
* varactor_cv_ss.spice  Small-signal C of one tank varactor at ss
*-----------------------------------------------------------------------
* Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/varactor_cv_ss.spice
* kit corner
.lib cornerMOSlv.lib mos_ss
.include varactor_cv.cir
.end
