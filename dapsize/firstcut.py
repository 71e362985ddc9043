# ----------------------------------------------------------------------
# firstcut.py  First-cut hand numbers of the divider's tank
# ----------------------------------------------------------------------
# Lengths are in um and inductances in pH unless a name says otherwise.

from __future__ import annotations

import math

# ----------------------------------------------------------------------
# Constants and process numbers
# ----------------------------------------------------------------------

# Physical constants
MU0  = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
C0   = 299792458.0

# SG13G2 Process Specification, Sec. 2.13 (target values)
RSH_TM2       = 0.011   # ohm/sq, RSTM2 (min 0.0075, max 0.0145)
RSH_TM1       = 0.018   # ohm/sq, RSTM1 (min 0.015, max 0.021)
RHO_SUB_OHM_M = 0.50    # RSBLK 50 ohm cm

# Sec. 2.14
R_TV2 = 1.1             # ohm per TopVia2 (RTV2)

# Sec. 2.16, stack under TopMetal2 in nm (no metal drawn under a spiral)
T_TM2_UM    = 3.0       # TTM2
T_TM1_UM    = 2.0       # TTM1
T_OX_TM2_UM = (400 + 640 + 420 + 4 * 540 + 4 * 490 + 850 + 2000 + 2800) / 1000.0  # TSTI..TILTM2 = 11.23
T_M1_TOP_UM = (400 + 640 + 420) / 1000.0

# Sec. 1.1, Fig. 1.1.1 and 1.1.2
EPS_OX = 4.1
EPS_SI = 11.9

# PCell rounding grid (GridFix), um
PCELL_GRID = 0.005


# ----------------------------------------------------------------------
# Spiral geometry
# ----------------------------------------------------------------------

def gridfix(x: float) -> float:
    """The PCell's GridFix: floor to the 5 nm grid (epsilon 0.001 of a grid)."""
    return math.floor(x / PCELL_GRID + 0.001) * PCELL_GRID


def pcell_dmin_um(w: float, s: float, nr: int) -> float:
    """Least inner diameter the PCell draws (its inductor_minD); smaller d is raised to it."""
    r2 = math.sqrt(2.0)
    if nr == 1:
        return gridfix((s + w + w) * (1 + r2) / 2 + 0.01 * 2) * 2
    if nr == 2:
        return gridfix((gridfix(w / r2 + s / 2) + gridfix(s * 0.4143) + 0.02 + w) * 2 * (1 + r2) + 0.01)
    return gridfix(((gridfix(w / r2 + s / 2) + gridfix(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + r2))


def geometry(w: float, s: float, d: float, nr: int) -> dict:
    """Octagon geometry of the kit's inductor2 PCell (SG13_dev), from its PCell code.

    d is the inner diameter, flat to flat; nr full turns, the first the innermost.
    For nr >= 2 the leads are TopMetal1 and each crossing has a TopMetal1
    underpass with TopVia2 arrays at both ends.

    d_in = max(d, dmin); d_out = d_in + 2 nr w + 2 (nr - 1) s + 0.02 (nr - 1) (flat to flat);
    turn k centreline diameter D_k = d_in + w + 2 k (w + s), octagon perimeter
    8 tan(22.5 deg) D; leads: pin (y = 0) to the inner turn's bottom,
    30 + (nr - 1)(w + s) + w/2, at centre spacing w + s (nr <= 2);
    the PCell adds 20 nm per outer turn; frame (IND marker, 30 um keep-out)
    = d_in + 2 nr (w + s + 0.01) - 2 s + 60, about d_out + 60.
    """
    d_in = max(d, pcell_dmin_um(w, s, nr))
    d_out = d_in + 2 * nr * w + 2 * (nr - 1) * s + 0.02 * (nr - 1)
    frame = d_in + 2 * nr * (w + s + 0.01) - 2 * s + 60
    per = 8 * math.tan(math.pi / 8)
    turns_um = per * sum(d_in + w + 2 * k * (w + s) for k in range(nr))
    lead_um = 30 + (nr - 1) * (w + s) + w / 2
    if nr <= 2:
        lead_sep = w + s
    else:
        x_cross = gridfix(w / math.sqrt(2) + s / 2)
        x_via = x_cross + gridfix(s * 0.4143) + 0.01 + 0.01
        lead_sep = 2 * (x_via + w / 2 + s + w)
    n_via_side = round((w + 0.06) / 1.96 - 0.5)
    n_arrays = 0 if nr == 1 else 2 + 2 * (nr - 1)
    cross_um = (nr - 1) * (math.sqrt(2) * (w + s) + w)   # TopMetal1 underpass per crossing
    return {
        "d_in_um": d_in, "d_out_um": d_out, "frame_um": frame,
        "turns_um": turns_um, "lead_um": lead_um, "lead_sep_um": lead_sep,
        "lead_layer": "TopMetal2" if nr == 1 else "TopMetal1",
        "cross_um": cross_um, "vias_per_array": n_via_side ** 2, "via_arrays": n_arrays,
    }


# ----------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------

def wheeler_octagon_ph(d_in: float, d_out: float, n: int) -> float:
    """L = K1 mu0 n^2 d_avg / (1 + K2 rho), d_avg = (d_out + d_in)/2,
    rho = (d_out - d_in)/(d_out + d_in), octagon K1 = 2.25, K2 = 3.55.
    Simple Accurate Expressions for Planar Spiral Inductances, Sec. II."""
    d_avg = 0.5 * (d_out + d_in) * 1e-6
    rho = (d_out - d_in) / (d_out + d_in)
    return 2.25 * MU0 * n * n * d_avg / (1 + 3.55 * rho) * 1e12


def bar_self_ph(l: float, w: float, t: float) -> float:
    """Partial self-inductance of a bar: mu0 l / 2pi [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l].
    Inductance Calculations (Grover), straight conductors, as used in
    Design of Planar Rectangular Microelectronic Inductors (Greenhouse), Sec. II."""
    return MU0 * l * 1e-6 / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l) * 1e12


def filament_mutual_ph(l: float, dist: float) -> float:
    """Mutual inductance of two parallel filaments of length l at distance D:
    mu0 l / 2pi [ln(l/D + sqrt(1 + l^2/D^2)) - sqrt(1 + D^2/l^2) + D/l].
    Inductance Calculations (Grover), straight conductors."""
    q = l / dist
    return MU0 * l * 1e-6 / (2 * math.pi) * (math.log(q + math.sqrt(1 + q * q)) - math.sqrt(1 + 1 / (q * q)) + 1 / q) * 1e12


def lead_pair_ph(l: float, w: float, t: float, dist: float) -> float:
    """Loop inductance of the two leads carrying opposite currents: 2 (L_self - M)."""
    return 2 * (bar_self_ph(l, w, t) - filament_mutual_ph(l, dist))


def microstrip_ph_per_um(w: float, h: float, eps_r: float = EPS_OX) -> float:
    """Narrow microstrip (w/h <= 1): Z0 = 60/sqrt(eps_e) ln(8h/w + w/4h),
    eps_e = (er+1)/2 + (er-1)/2 [(1 + 12 h/w)^-1/2 + 0.04 (1 - w/h)^2];
    L' = Z0 sqrt(eps_e) / c. Equations for Microstrip Circuit Design (Hammerstad), Sec. 2."""
    ee = (eps_r + 1) / 2 + (eps_r - 1) / 2 * ((1 + 12 * h / w) ** -0.5 + 0.04 * (1 - w / h) ** 2)
    z0 = 60 / math.sqrt(ee) * math.log(8 * h / w + w / (4 * h))
    return z0 * math.sqrt(ee) / C0 * 1e-6 * 1e12


# ----------------------------------------------------------------------
# Pi model and tank
# ----------------------------------------------------------------------

def skin_factor(rsh: float, t_um: float, f: float) -> float:
    """R_ac / R_dc with the current in a skin layer on both broad faces:
    delta = sqrt(rho / (pi f mu0)), rho = Rsh t; factor = (t/2delta) / (1 - exp(-t/2delta)).
    Physical Modeling of Spiral Inductors on Silicon (Yue, Wong), Sec. II."""
    rho = rsh * t_um * 1e-6
    delta = math.sqrt(rho / (math.pi * f * MU0)) * 1e6
    x = t_um / (2 * delta)
    return x / (1 - math.exp(-x))


def spiral(w: float, s: float, d: float, nr: int, f: float = 11.25e9,
           rsh: float = RSH_TM2, cscale: float = 1.0, h_sub_um: float = 30.0) -> dict:
    """First-cut pi model of the kit inductor2 at frequency f (the SPICE twin is models/spiral.lib).

    L = Wheeler(turns) + lead pair; R = skin x (Rsh_TM2 turns/w + Rsh_TM1 (leads + underpasses)/w)
    + via arrays (R_TV2 / vias per array); Cox = cscale eps0 eps_ox A / t_ox (A = trace length x w),
    Csub = eps0 eps_si A / h_sub, Rsub = rho_sub h_sub / A (h_sub a stated effective depth).
    TopMetal1 follows the TopMetal2 corner: Rsh_TM1 = 0.018 rsh / 0.011.
    Series R, oxide and substrate branches: Physical Modeling of Spiral
    Inductors on Silicon (Yue, Wong), Sec. II.
    """
    g = geometry(w, s, d, nr)
    l_turns = wheeler_octagon_ph(g["d_in_um"], g["d_out_um"], nr)
    t_lead = T_TM2_UM if nr == 1 else T_TM1_UM
    l_leads = lead_pair_ph(g["lead_um"], w, t_lead, g["lead_sep_um"])
    rsh1 = RSH_TM1 * rsh / RSH_TM2
    k2 = skin_factor(rsh, T_TM2_UM, f)
    k1 = skin_factor(rsh1, T_TM1_UM, f)
    lead_len = 2 * g["lead_um"]
    if nr == 1:
        r_tm2 = rsh * (g["turns_um"] + lead_len) / w
        r_tm1 = 0.0
    else:
        r_tm2 = rsh * g["turns_um"] / w
        r_tm1 = rsh1 * (lead_len + g["cross_um"]) / w
    r_via = g["via_arrays"] * R_TV2 / g["vias_per_array"] if g["via_arrays"] else 0.0
    r_dc = r_tm2 + r_tm1 + r_via
    r_ac = k2 * r_tm2 + k1 * r_tm1 + r_via
    area = (g["turns_um"] + lead_len + g["cross_um"]) * w * 1e-12
    c_ox = cscale * EPS0 * EPS_OX * area / (T_OX_TM2_UM * 1e-6)
    c_sub = EPS0 * EPS_SI * area / (h_sub_um * 1e-6)
    r_sub = RHO_SUB_OHM_M * h_sub_um * 1e-6 / area
    l_h = (l_turns + l_leads) * 1e-12
    w0 = 2 * math.pi * f
    # one end grounded (p on VDD in the tank)
    # Z = (R + jwL) || (Cox/2 - (Rsub*2 || Csub/2))
    zs = complex(r_ac, w0 * l_h)
    yb = 1 / (1 / (1j * w0 * c_ox / 2) + 1 / (1 / (2 * r_sub) + 1j * w0 * c_sub / 2))
    z = 1 / (1 / zs + yb)
    return {
        **g, "l_turns_ph": l_turns, "l_leads_ph": l_leads, "l_ph": l_turns + l_leads,
        "skin_tm2": k2, "skin_tm1": k1, "r_dc": r_dc, "r_ac": r_ac, "r_via": r_via,
        "c_ox_ff": c_ox * 1e15, "c_sub_ff": c_sub * 1e15, "r_sub": r_sub,
        "q": w0 * l_h / r_ac, "rp": (w0 * l_h) ** 2 / r_ac + r_ac,
        "l_eff_ph": z.imag / w0 * 1e12, "q_eff": z.imag / z.real,
    }


def tank_c_ff(l_ph: float, f: float) -> float:
    """C = 1 / ((2 pi f)^2 L)."""
    return 1 / ((2 * math.pi * f) ** 2 * l_ph * 1e-12) * 1e15


def route_ph(length_um: float, w_um: float) -> float:
    """Output route on TopMetal2 over a Metal1 ground: microstrip, h = TopMetal2 bottom - Metal1 top."""
    return length_um * microstrip_ph_per_um(w_um, T_OX_TM2_UM - T_M1_TOP_UM)


# ----------------------------------------------------------------------
# Candidates and printed table
# ----------------------------------------------------------------------

# Spirals drawn on the 5 nm grid (benches/sizing/spiral_grid.py)
# First row the tank spiral, last row the match spiral L5 (PCell default)
CANDIDATES = [(4, 2.1, 45, 2), (4.2, 2.1, 44, 2), (3.5, 2.1, 47, 2), (3, 2.1, 49, 2),
              (6, 2.1, 54, 1), (8, 2.1, 50, 1), (6, 2.1, 60, 2), (6, 3, 70, 2), (2, 2.1, 15.48, 1)]


def main() -> None:
    f0 = 11.25e9
    print("* spiral candidates, all drawn on the 5 nm grid (benches/sizing/spiral_grid.py);")
    print("* Rp = (wL)^2/R + R at 11.25 GHz, tt; ss_Rp at 10.9 GHz with the ss spiral_rsh")
    print(f"{'w':>4} {'s':>4} {'d':>5} nr {'frame':>7} {'L_pH':>6} {'Llead':>6} {'Rdc':>5} {'Rac':>5} {'Rvia':>5} {'Q':>5} {'Rp':>6} {'ss_Rp':>6}")
    for (w, s, d, nr) in CANDIDATES:
        r = spiral(w, s, d, nr, f0)
        q = spiral(w, s, d, nr, 10.9e9, 0.0145, 1.23)
        print(f"{w:4g} {s:4g} {d:5g} {nr:2d} {r['frame_um']:7.2f} {r['l_ph']:6.1f} {r['l_leads_ph']:6.1f} "
              f"{r['r_dc']:5.2f} {r['r_ac']:5.2f} {r['r_via']:5.2f} {r['q']:5.2f} {r['rp']:6.1f} {q['rp']:6.1f}")
    w, s, d, nr = 4, 2.1, 45, 2
    print("* chosen tank spiral w=4u s=2.1u d=45u nr_r=2")
    for corner, rsh, cs in (("tt", 0.011, 1.0), ("ff", 0.0075, 0.77), ("ss", 0.0145, 1.23)):
        r = spiral(w, s, d, nr, f0, rsh, cs)
        for k in ("l_turns_ph", "l_leads_ph", "l_ph", "r_dc", "r_ac", "r_via", "skin_tm2", "skin_tm1",
                  "c_ox_ff", "c_sub_ff", "r_sub", "q", "rp", "l_eff_ph", "q_eff"):
            print(f"{corner}.{k} = {r[k]:.4g}")
    r = spiral(w, s, d, nr, f0)
    for k in ("d_in_um", "d_out_um", "frame_um", "turns_um", "lead_um", "cross_um", "vias_per_array", "via_arrays"):
        print(f"geom.{k} = {r[k]:.5g}")
    lr = route_ph(60, 6)
    print(f"route.ph_per_um = {microstrip_ph_per_um(6, T_OX_TM2_UM - T_M1_TOP_UM):.4g}")
    print(f"route.l_ph = {lr:.4g}")
    lt = r["l_ph"] + lr
    print(f"tank.l_ph = {lt:.4g}")
    print(f"tank.c_ff = {tank_c_ff(lt, f0):.4g}")
    print(f"tank.c_ff_no_route = {tank_c_ff(r['l_ph'], f0):.4g}")
    print(f"tank.c_ff_no_leads = {tank_c_ff(r['l_turns_ph'], f0):.4g}")
    lead_f = math.sqrt(r["l_ph"] / r["l_turns_ph"])
    route_f = math.sqrt(lt / r["l_ph"])
    print(f"shift.leads_pct = {100 * (lead_f - 1):.3g}")
    print(f"shift.route_pct = {100 * (route_f - 1):.3g}")
    m5 = spiral(2, 2.1, 15.48, 1, 45e9)
    print(f"match.l5_ph = {m5['l_ph']:.4g}")
    print(f"match.x_l5_ohm = {2 * math.pi * 45e9 * m5['l_ph'] * 1e-12:.4g}")
    print("* kit PCell default geometries (lEstim, rEstim)")
    for (w, s, d, nr, le, re) in [(2, 2.1, 15.48, 1, 33.303, 0.5777)]:
        r = spiral(w, s, d, nr, f0)
        print(f"default.w{w}_d{d}_nr{nr}: lEstim_ph = {le} model_turns_ph = {r['l_turns_ph']:.4g} "
              f"model_l_ph = {r['l_ph']:.4g} rEstim = {re} model_rdc = {r['r_dc']:.4g}")


if __name__ == "__main__":
    main()
