*-----------------------------------------------------------------------
* ilfd_core_study.cir  Study copy of ilfd_core with three bench knobs
*-----------------------------------------------------------------------
* Bench-only copy of the rendered ilfd_core with the same instances and values,
* not a cell and not a sign-off netlist. At its defaults it is ilfd_core.
* The including deck must include ilfd_core.spice, for qvco_core, and
* models/spiral.lib.
.subckt ilfd_core_study VDD VSS RFIN VTUNE IBIAS IP IM QP QM lroute=0 spcox=1 cplain=0
XCORE VSS A VTUNE IBIAS IP IM QP QM qvco_core
* tank spirals, cox set by spcox
XL1 VDD NL1 VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox={spcox}
XL2 VDD NL2 VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox={spcox}
XL3 VDD NL3 VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox={spcox}
XL4 VDD NL4 VSS inductor2 w=4u s=2.1u d=45u nr_r=2 cox={spcox}
* route stand-in, ideal L from each m pin to its output (bench only)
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
* fixed tank caps
XCF1 IP VSS cap_cmim w=6.1u l=6.1u m=1
XCF2 IM VSS cap_cmim w=6.1u l=6.1u m=1
XCF3 QP VSS cap_cmim w=6.1u l=6.1u m=1
XCF4 QM VSS cap_cmim w=6.1u l=6.1u m=1
* input match
XC1 RFIN NM cap_cmim w=17.35u l=17.35u m=1
XL5 NM A VSS inductor2 w=2u s=2.1u d=15.48u nr_r=1 cox=1
.ends ilfd_core_study
