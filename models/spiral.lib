* spiral.lib: first SPICE model of the kit spiral inductor2 (SG13_dev PCell), dapsize.
*
* A stated first-cut model, no field solver: a pi model in the form of
* "Physical Modeling of Spiral Inductors on Silicon" (Yue, Wong), Sec. II:
*   p --L1--R1-- m   series inductance and resistance, pin to pin (leads included)
*   p --Cox/2-- np --(Rsub || Csub)-- sub, and the same at m
* Series L: modified Wheeler expression for an octagonal spiral, "Simple Accurate
* Expressions for Planar Spiral Inductances", Sec. II (K1 = 2.25, K2 = 3.55), from
* d_in and d_out; plus the loop inductance of the two leads (partial self
* inductance of a bar and mutual inductance of two parallel filaments, Grover's
* straight-conductor formulas as in "Design of Planar Rectangular Microelectronic
* Inductors", Sec. II). The output route to the core is not in this model.
* Series R: sheet resistance x length / w for the TopMetal2 turns and the
* TopMetal1 leads and underpasses, times a first skin-effect factor at the
* tank frequency 11.25 GHz (current in a skin layer on both broad faces:
* x / (1 - exp(-x)), x = t / (2 delta)), fixed at that frequency, plus the
* TopVia2 arrays. No proximity effect, no inter-turn capacitance.
* Oxide C: eps_ox x trace area / oxide stack under TopMetal2, half at each end, x cox.
* Substrate: Rsub = rho_sub h_sub / A, Csub = eps_si A / h_sub, split to both
* ends, with h_sub a stated effective depth (not a process number).
*
* Geometry from the kit PCell code (inductor2 / inductors): d is the INNER
* diameter, flat to flat, raised by the PCell to its least value dmin(w, s,
* nr_r); nr_r full turns, the first the innermost, each outer turn adding
* 2 (w + s) (+ 20 nm) to the diameter: d_out = d_in + 2 nr_r w + 2 (nr_r - 1) s. For
* nr_r = 1 the leads are TopMetal2 and there is no via; for nr_r >= 2 the leads
* are TopMetal1, joined to the inner turn by a TopVia2 array each, and each of
* the nr_r - 1 crossings has a TopMetal1 underpass with an array at both ends;
* an array holds nv x nv vias, nv = round((w + 0.06 um) / 1.96 um - 0.5).
* Leads run from the pin (y = 0) to the inner turn: 30 um + (nr_r - 1)(w + s) + w/2,
* at centre spacing w + s (nr_r <= 2).
*
* Corners: the series R follows spiral_rsh (TopMetal2 ohm/sq; TopMetal1 moves
* with it in proportion), the oxide C follows spiral_cscale. Both are set per
* corner by the locked limits and have NO default here: a deck must set them,
*   .param spiral_rsh=0.011 spiral_cscale=1
* cox=0 drops the oxide C (extracted instances, whose metal C is in the netlist).
* The series inductor is L1, so mutual coupling reads K1 l.x1.l1 l.x2.l1 k.

* ---- process numbers ----
* SG13G2 Process Specification, Sec. 2.16 (Layer Thickness Values): TTM2, TTM1;
* oxide under TopMetal2 = TSTI + TILD0 + TMET1 + TILD1..4 + TMET2..5 + TILDTM1
* + TTM1 + TILTM2 = 0.4 + 0.64 + 0.42 + 4 x 0.54 + 4 x 0.49 + 0.85 + 2.0 + 2.8 um
.param spiral_t_tm2 = 3.0u
.param spiral_t_tm1 = 2.0u
.param spiral_t_ox = 11.23u
* SG13G2 Process Specification, Sec. 1.1 (Fig. 1.1.1, 1.1.2): eps_r of the
* inter-metal oxide 4.1; silicon 11.9
.param spiral_eps_ox = 4.1
.param spiral_eps_si = 11.9
* SG13G2 Process Specification, Sec. 2.13: substrate resistivity RSBLK 50 ohm cm;
* TopMetal1 sheet resistance RSTM1 18 mohm/sq against RSTM2 11 mohm/sq (targets)
.param spiral_rho_sub = 0.5
.param spiral_tm1_ratio = {18/11}
* SG13G2 Process Specification, Sec. 2.14: RTV2 1.1 ohm per TopVia2
.param spiral_r_tv2 = 1.1
* stated assumptions (not process numbers): skin-effect frequency, substrate depth
.param spiral_f_skin = 11.25e9
.param spiral_h_sub = 30u

.subckt inductor2 p m sub w=2u s=2.1u d=15.48u nr_r=1 cox=1
* geometry in um
.param wu = {w*1e6}
.param su = {s*1e6}
.param du = {d*1e6}
.param gf2 = {floor((wu/sqrt(2) + su/2)/0.005 + 0.001)*0.005}
.param gfs = {floor(su*0.4143/0.005 + 0.001)*0.005}
.param dmin1 = {floor(((su + 2*wu)*(1 + sqrt(2))/2 + 0.02)/0.005 + 0.001)*0.005*2}
.param dmin2 = {floor(((gf2 + gfs + 0.02 + wu)*2*(1 + sqrt(2)) + 0.01)/0.005 + 0.001)*0.005}
.param dmin3 = {floor((((gf2 + gfs)*2 + 2*su + 4*wu)*(1 + sqrt(2)))/0.005 + 0.001)*0.005}
.param dminu = {nr_r == 1 ? dmin1 : (nr_r == 2 ? dmin2 : dmin3)}
.param dinu = {max(du, dminu)}
.param doutu = {dinu + 2*nr_r*wu + 2*(nr_r - 1)*su + 0.02*(nr_r - 1)}
* modified Wheeler, octagon
.param davg = {0.5*(doutu + dinu)*1e-6}
.param fill = {(doutu - dinu)/(doutu + dinu)}
.param mu0 = {4e-7*3.14159265358979}
.param lturns = {2.25*mu0*nr_r*nr_r*davg/(1 + 3.55*fill)}
* leads: loop inductance 2 (Lself - M)
.param leadu = {30 + (nr_r - 1)*(wu + su) + wu/2}
.param xvia = {gf2 + gfs + 0.02}
.param sepu = {nr_r <= 2 ? wu + su : 2*(xvia + wu/2 + su + wu)}
.param tlu = {nr_r == 1 ? spiral_t_tm2*1e6 : spiral_t_tm1*1e6}
.param lself = {mu0*leadu*1e-6/(2*3.14159265358979)*(ln(2*leadu/(wu + tlu)) + 0.5 + 0.2235*(wu + tlu)/leadu)}
.param qd = {leadu/sepu}
.param lmut = {mu0*leadu*1e-6/(2*3.14159265358979)*(ln(qd + sqrt(1 + qd*qd)) - sqrt(1 + 1/(qd*qd)) + 1/qd)}
.param lleads = {2*(lself - lmut)}
* lengths (um): turns along the centreline of each octagon, leads, underpasses
.param turnsu = {8*0.414213562*(nr_r*(dinu + wu) + nr_r*(nr_r - 1)*(wu + su))}
.param crossu = {(nr_r - 1)*(sqrt(2)*(wu + su) + wu)}
* resistance: sheet x squares x skin factor, plus vias
.param rsh2 = {spiral_rsh}
.param rsh1 = {spiral_rsh*spiral_tm1_ratio}
.param x2 = {spiral_t_tm2/(2*sqrt(rsh2*spiral_t_tm2/(3.14159265358979*spiral_f_skin*mu0)))}
.param x1 = {spiral_t_tm1/(2*sqrt(rsh1*spiral_t_tm1/(3.14159265358979*spiral_f_skin*mu0)))}
.param k2 = {x2/(1 - exp(-x2))}
.param k1 = {x1/(1 - exp(-x1))}
.param nvia = {nint((wu + 0.06)/1.96 - 0.5)}
.param rvias = {nr_r == 1 ? 0 : (2 + 2*(nr_r - 1))*spiral_r_tv2/(nvia*nvia)}
.param rturns = {k2*rsh2*turnsu/wu}
.param rleads = {nr_r == 1 ? k2*rsh2*2*leadu/wu : k1*rsh1*(2*leadu + crossu)/wu}
.param rser = {rturns + rleads + rvias}
* capacitance: oxide over the trace area, substrate below it
.param area = {(turnsu + 2*leadu + crossu)*wu*1e-12}
.param cox_h = {cox*spiral_cscale*8.8541878e-12*spiral_eps_ox*area/spiral_t_ox/2}
.param csub_h = {8.8541878e-12*spiral_eps_si*area/spiral_h_sub/2}
.param rsub_h = {2*spiral_rho_sub*spiral_h_sub/area}
L1 p n1 {lturns + lleads}
R1 n1 m {rser}
C1 p np {cox_h}
C2 m nm {cox_h}
R2 np sub {rsub_h}
C3 np sub {csub_h}
R3 nm sub {rsub_h}
C4 nm sub {csub_h}
.ends inductor2
