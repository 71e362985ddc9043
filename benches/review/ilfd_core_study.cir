* ilfd_core_study.cir: bench-only study copy of ilfd_core for the second-review cases
* (issue 6, cases 1 and 4). NOT a cell and NOT a sign-off netlist.
* It is the rendered ilfd_core (cells/ilfd_core/ilfd_core.spice, same instances and
* the same values from the sizing files) with three study knobs added per spiral:
*   lroute  an ideal series inductance from each spiral's m pin to its output: a
*           bench-only stand-in for the route from the spiral pin to the core (case 1).
*           0 (the default) leaves the pin on the output, as in ilfd_core.
*   spcox   the cox switch passed to each inductor2 (1 as in ilfd_core).
*   cplain  a plain capacitor from each spiral end (p and m pin) straight to VSS: a
*           stand-in for an extraction that keeps the capacitance to substrate and sets
*           cox=0 (case 4). 0 (the default) adds nothing.
* With the defaults it is ilfd_core. The including deck must include ilfd_core.spice
* (for qvco_core) and models/spiral.lib.
.subckt ilfd_core_study VDD VSS RFIN VTUNE IBIAS IP IM QP QM lroute=0 spcox=1 cplain=0
XCORE VSS A VTUNE IBIAS IP IM QP QM qvco_core
XL1 VDD NL1 VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox={spcox}
XL2 VDD NL2 VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox={spcox}
XL3 VDD NL3 VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox={spcox}
XL4 VDD NL4 VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox={spcox}
* route stand-in (ideal L, bench only)
LR1 NL1 IP {lroute}
LR2 NL2 IM {lroute}
LR3 NL3 QP {lroute}
LR4 NL4 QM {lroute}
* plain capacitance to substrate at each spiral end (bench only)
CXP1 VDD VSS {cplain}
CXP2 VDD VSS {cplain}
CXP3 VDD VSS {cplain}
CXP4 VDD VSS {cplain}
CXM1 NL1 VSS {cplain}
CXM2 NL2 VSS {cplain}
CXM3 NL3 VSS {cplain}
CXM4 NL4 VSS {cplain}
XCF1 IP VSS cap_cmim w=6.1u l=6.1u m=1
XCF2 IM VSS cap_cmim w=6.1u l=6.1u m=1
XCF3 QP VSS cap_cmim w=6.1u l=6.1u m=1
XCF4 QM VSS cap_cmim w=6.1u l=6.1u m=1
XC1 RFIN NM cap_cmim w=17.35u l=17.35u m=1
XL5 NM A VSS inductor2 w=2u s=2.1u d=15.48u nr_r=1 cox=1
.ends ilfd_core_study
