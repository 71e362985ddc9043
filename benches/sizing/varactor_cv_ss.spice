* varactor_cv_ss: small-signal C of one tank varactor against VTUNE at ss (see varactor_cv.cir)
* Run from a folder under build/sizing/ holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/varactor_cv_ss.spice
.lib cornerMOSlv.lib mos_ss
.include varactor_cv.cir
.end
