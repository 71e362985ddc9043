* varactor_cv_ff: small-signal C of one tank varactor against VTUNE at ff (see varactor_cv.cir)
* Run from a folder under build/sizing/ holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b ../../../benches/sizing/varactor_cv_ff.spice
.lib cornerMOSlv.lib mos_ff
.include varactor_cv.cir
.end
