# ----------------------------------------------------------------------
# qvco_core.py  Layout generator of the qvco_core transistor core
# ----------------------------------------------------------------------

from __future__ import annotations

import math

from .. import netlist
from .canvas import Box, Canvas, span
from .tech import LayoutError

# Every size comes from the sizing file and every length from the technology or the
# kit's PCells as drawn. Keep design numbers out of this module.

PORTS = netlist.PORTS["qvco_core"]

# devices of each VCO, mirror map VCO-I -> VCO-Q
VCO_I = ["M1", "M2", "M5", "M6", "MV1", "MV2"]
VCO_Q = ["M3", "M4", "M7", "M8", "MV3", "MV4"]
MIRROR = dict(zip(VCO_I, VCO_Q))

# (drain, gate) nets of each NMOS, gate net of each varactor
NMOS_NETS = {"M1": ("IP", "IM"), "M2": ("IM", "IP"), "M5": ("IP", "QP"), "M6": ("IM", "QM"),
             "M3": ("QP", "QM"), "M4": ("QM", "QP"), "M7": ("QP", "IM"), "M8": ("QM", "IP")}
VARACTOR_GATE = {"MV1": "IP", "MV2": "IM", "MV3": "QP", "MV4": "QM"}

# Left half, from the axis outward. The coupling devices sit next to the axis, so an
# output crosses it only to reach the near coupling gate that it drives.
NMOS_ORDER = ["M5", "M6", "M1", "M2"]
PMOS_ORDER = ["MV1", "MV2"]

# output nets of each half
HALF_NETS = {"left": ("IP", "IM"), "right": ("QP", "QM")}
OUTPUTS = ["IP", "IM", "QP", "QM"]

# crossing stack levels, from the NMOS row down (S: VSS shield)
CROSSING_LEVELS = ["S0", "IP", "", "IM", "S1", "QM", "", "QP", "S2"]


def _snap_down(v, g):
    return (v // g) * g


def _snap_up(v, g):
    return -((-v) // g) * g


class QvcoCore:
    def __init__(self, sz: dict, tech, canvas: Canvas, templates_module):
        self.sz, self.tech, self.c, self.tm = sz, tech, canvas, templates_module
        R, S = tech.rule, tech.style
        self.R, self.S = R, S
        self.mfg = tech.mfg
        self.P = tech.routing_grids["route_m2m3"]["track"]
        if tech.routing_grids["route_m4m3"]["track"] != self.P:
            raise LayoutError(f"{tech.path}: the Metal3 tracks of route_m2m3 and route_m4m3 differ")
        # Local heights of a MOS row, with the diffusion from y = 0 up (rules named beside each).
        v1 = R("V1_a")
        self.v1h = v1 // 2
        self.pb_top = -R("Gat_c")                                   # the PCell's gate ends
        self.pb_bot = self.pb_top - (R("Cnt_a") + 2 * R("Cnt_d"))   # poly bar holds a contact (Cnt.d)
        self.cy0 = self.pb_bot + R("Cnt_d")
        self.cy1 = self.cy0 + R("Cnt_a")
        if -self.cy1 < R("Cnt_e"):
            raise LayoutError("gate contacts too near the diffusion (Cnt.e)")
        self.gb_y0 = self.cy0 - R("M1_c1")                           # Metal1 gate bar (M1.c1)
        self.gb_y1 = self.cy1 + R("M1_c1")
        self.gv = (self.gb_y0 + self.gb_y1) // 2                     # gate via centre
        if -self.gb_y1 < R("M1_b"):
            raise LayoutError("Metal1 gate bar too near the stripes (M1.b)")
        self.gpad_top = self.gv + self.v1h + R("Vn_c1")             # Metal2 over the gate via
        self.gpad_bot = self.gv - self.v1h - R("Vn_c1")
        # source strap (Metal2 across the row, Via1 on each source stripe)
        self.sv0 = _snap_up(max(R("V1_c1"), self.gpad_top + R("Mn_e") + R("Vn_c1")), self.mfg)
        self.strap = (self.sv0 - R("Vn_c1"), self.sv0 + v1 + R("Vn_c1"))
        self.strap_m1_top = self.sv0 + v1 + R("V1_c1")

    def um(self, nm: int) -> float:
        return nm * self.tech.unit_um

    # ------------------------------------------------------------------ sizes
    def variants(self):
        sz, tm = self.sz, self.tm
        nd, pd = netlist.dummies(sz)
        v = {}
        for role in ("core", "coupling", "tail", "mirror"):
            g = sz[role]
            v[role] = ("nmos", tm.pcell_params("nmos", w=g["w_um"], l=g["l_um"], ng=g["ng"]))
        g = sz["varactor"]
        v["varactor"] = ("pmos", tm.pcell_params("pmos", w=g["w_um"], l=g["l_um"], ng=g["ng"]))
        trap = self.tech.data["kit"]["mos_finger_contacts"]
        for role in ("core", "coupling", "tail", "mirror", "varactor"):
            finger = self.tech.nm(sz[role]["w_um"] / sz[role]["ng"])
            if finger < self.tech.nm(trap["min_um"]) and finger % self.tech.nm(trap["grid_um"]):
                raise LayoutError(f"{role}: a finger of {self.um(finger):g} um (w_um / ng) is under "
                                  f"{trap['min_um']} um and no multiple of {trap['grid_um']} um, which the kit's "
                                  "PCell draws without contacts")
        self.n_dummies = len(nd) // 2
        self.p_dummies = len(pd) // 2
        if nd:
            v["dummy_n"] = ("nmos", tm.pcell_params("nmos", w=float(nd[0]["w_um"]), l=nd[0]["l_um"], ng=nd[0]["ng"]))
        if pd:
            v["dummy_p"] = ("pmos", tm.pcell_params("pmos", w=float(pd[0]["w_um"]), l=pd[0]["l_um"], ng=pd[0]["ng"]))
        g = sz["bias_r"]
        v["bias_r"] = ("rppd", tm.pcell_params("rppd", w=g["w_um"], l=g["l_um"], b=0))
        g = sz["bias_c"]
        v["bias_c"] = ("cmim", tm.pcell_params("cmim", w=g["w_um"], l=g["l_um"]))
        tw = self.um(self.S["tap_width"])
        v["tie"] = ("ptap1", tm.pcell_params("ptap1", w=tw, l=tw))   # the strip's Metal1 across its length
        self.v = v
        return list(v.values())

    def finger_nm(self, role):
        cell, params = self.v[role]
        return self.tech.nm(float(params["w"].rstrip("u")) / int(params["ng"]))

    # ------------------------------------------------------------------ MOS helpers
    def place_row(self, order_left, roles, y, dummies, dummy_role, prefix_dummy):
        """Place a mirrored row; returns {name: Device}. order_left runs from the axis outward."""
        c, gap = self.c, self.S["device_gap"]
        names_left = list(order_left) + [f"{prefix_dummy}{i + 1}" for i in range(dummies)]
        names_right = [MIRROR.get(n, None) for n in order_left] + [f"{prefix_dummy}{dummies + i + 1}" for i in range(dummies)]
        # diffusion widths (local)
        def act_local(role):
            cell, params = self.v[role]
            geom = c.geometry(cell, params)
            acts = [b for lay, b in geom["shapes"] if tuple(lay) == self.tech.layer("Activ")]
            return max(acts, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        half_gap = self.axis_half_gap(order_left, roles, act_local)
        x = -half_gap
        placed = {}
        for nl, nr in zip(names_left, names_right):
            role = roles.get(nl, dummy_role)
            a = act_local(role)
            x0 = x - (a[2] - a[0])
            ox = x0 - a[0]
            oy = y - a[1]
            cell, params = self.v[role]
            placed[nl] = c.device(nl, cell, params, (ox, oy), "R0")
            placed[nr] = c.device(nr, cell, params, (-ox, oy), "MY")   # Q partner, the same PCell turned MY
            x = x0 - gap
        return placed

    def axis_half_gap(self, order_left, roles, act_local):
        """Half the diffusion gap at the axis: room for node A's Metal2 line beside the first gate stubs."""
        S, R = self.S, self.R
        half = _snap_up(S["device_gap"] // 2, self.mfg)
        a = act_local(roles[order_left[0]])
        centre_from_edge = (a[2] - a[0]) // 2
        need = S["node_a_width"] // 2 + R("Mn_e") + S["stub_width"] // 2 - centre_from_edge
        return max(half, _snap_up(need, self.mfg))

    def gate_bar(self, dev, via_x=None, net_via=True):
        """Poly bar under the fingers with one contact per finger, its Metal1 bar, and a Via1 at via_x."""
        c, R = self.c, self.R
        y0 = dev.pin("ACT").y0
        gates = [b for _, b in dev.pins("G")]
        half = (R("Cnt_a") + 2 * R("Cnt_d")) // 2
        centres = [_snap_down(g.cx, self.mfg) for g in gates]
        pb = Box(min(min(g.x0 for g in gates), centres[0] - half), y0 + self.pb_bot,
                 max(max(g.x1 for g in gates), centres[-1] + half), y0 + self.pb_top)
        c.rect("GatPoly", pb)
        for x in centres:
            c.rect("Cont", Box(x - R("Cnt_a") // 2, y0 + self.cy0, x - R("Cnt_a") // 2 + R("Cnt_a"), y0 + self.cy1))
        gb = Box(centres[0] - R("Cnt_a") // 2 - R("M1_c1"), y0 + self.gb_y0,
                 centres[-1] - R("Cnt_a") // 2 + R("Cnt_a") + R("M1_c1"), y0 + self.gb_y1)
        if via_x is None:
            via_x = _snap_down(gb.cx, self.mfg)
        if net_via:
            reach = self.v1h + R("V1_c1")
            gb = gb.union(Box(via_x - reach, gb.y0, via_x + reach, gb.y1))
            c.via("Via1", via_x, y0 + self.gv, bdir="h", tdir="v")
        # the bar alone meets the Metal1 area rule (M1.d)
        length = _snap_up(math.ceil(R("M1_d") / gb.h), 2 * self.mfg)
        if gb.w < length:
            cx = _snap_down(gb.cx, self.mfg)
            gb = Box(cx - length // 2, gb.y0, cx + length // 2, gb.y1)
        c.rect("Metal1", gb)
        return gb, via_x

    def source_strap_vias(self, dev):
        y0 = dev.pin("ACT").y0
        for i, b in dev.pins("S"):
            if b.y1 - y0 < self.strap_m1_top:
                raise LayoutError(f"{dev.name}: a finger of {self.um(b.y1 - y0):g} um is too narrow for the source "
                                  f"strap (needs {self.um(self.strap_m1_top):g} um)")
            self.c.via("Via1", _snap_down(b.cx, self.mfg), y0 + self.sv0 + self.v1h)

    def drain_bar(self, dev, dv0):
        """Drain stripes up to a Via1 row at dv0 and a Metal2 bar over them; returns the bar."""
        c, R = self.c, self.R
        y0 = dev.pin("ACT").y0
        ds = [b for _, b in dev.pins("D")]
        for b in ds:
            c.rect("Metal1", Box(b.x0, b.y0, b.x1, y0 + dv0 + 2 * self.v1h + R("V1_c1")))
            c.via("Via1", _snap_down(b.cx, self.mfg), y0 + dv0 + self.v1h)
        xs = [_snap_down(b.cx, self.mfg) for b in ds]
        bar = Box(min(xs) - self.v1h - R("Vn_c"), y0 + dv0 - R("Vn_c1"),
                  max(xs) + self.v1h + R("Vn_c"), y0 + dv0 + 2 * self.v1h + R("Vn_c1"))
        # the bar alone meets the Metal2 area rule (Mn.d)
        length = max(bar.w, _snap_up(math.ceil(R("Mn_d") / bar.h), 2 * self.mfg))
        cx = _snap_down(bar.cx, self.mfg)
        bar = Box(min(bar.x0, cx - length // 2), bar.y0, max(bar.x1, cx + length // 2), bar.y1)
        c.rect("Metal2", bar)
        return bar

    def stub(self, x, y_from, y_to, layer="Metal2"):
        w = self.S["stub_width"]
        lo, hi = min(y_from, y_to), max(y_from, y_to)
        return self.c.rect(layer, Box(x - w // 2, lo, x - w // 2 + w, hi))

    def tie_rect(self, dev, top):
        """Metal1 over a dummy, from its gate bar up to `top`: every terminal on one net."""
        y0 = dev.pin("ACT").y0
        stripes = [b for _, b in dev.pins("S")] + [b for _, b in dev.pins("D")]
        return self.c.rect("Metal1", Box(min(b.x0 for b in stripes), y0 + self.gb_y0, max(b.x1 for b in stripes), top))

    def hpad(self, layer, x, y):
        """A horizontal pad on `layer` at (x, y), one via tall, long enough for the layer's area rule."""
        r = self.tech.metal_rules[layer]
        h = 2 * (self.v1h + self.R("Vn_c1"))
        w = max(r["width"], _snap_up(math.ceil(r.get("area", 0) / h), 2 * self.mfg))
        return self.c.rect(layer, Box(x - w // 2, y - h // 2, x + w // 2, y - h // 2 + h))

    def hline(self, y, x0, x1, layer):
        """A horizontal line of the Metal3 track width on `layer` from x0 to x1, reaching half its width past both."""
        w = self.tech.routing_grids["route_m2m3"]["hwidth"]
        lo, hi = min(x0, x1), max(x0, x1)
        return self.c.rect(layer, Box(lo - w // 2, y - w // 2, hi + w // 2, y - w // 2 + w))

    def vbar(self, x, y0, y1, layer="Metal4"):
        """A vertical line of the Metal4 jumper width from y0 to y1, reaching half its width past both."""
        w = self.tech.routing_grids["route_m4m3"]["vwidth"]
        lo, hi = min(y0, y1), max(y0, y1)
        return self.c.rect(layer, Box(x - w // 2, lo - w // 2, x - w // 2 + w, hi + w // 2))

    # ------------------------------------------------------------------ the cell
    def build(self):
        """Draw the cell, C1 under the bias row, clear of the outputs."""
        # Floorplan from top to bottom, mirrored about x = 0 (the axis through node A):
        #   NWell tie strip    ntap1, VTUNE
        #   varactor row       XMDP1 MV2 MV1 | MV3 MV4 XMDP2, pmos in one NWell
        #   IM / QM track      Metal5, clear of the drain bars, with TopMetal1 pads
        #   IP / QP jumper     Metal4 on the drain bars, with TopMetal1 pads
        #   NMOS row           XMDN1 M2 M1 M6 M5 | M7 M8 M3 M4 XMDN2
        #   substrate tie      ptap1 strip, VSS, a clearance under the gate bars
        #   crossing stack     Metal3, VSS IP - IM VSS QM - QP VSS
        #   bias row           M10 M9, M9 on the axis with node A's pad on its drain
        #   R1, then C1        rppd, cmim
        # ptap1 columns (VSS) stand at both row ends.

        c, R, S, P, mfg = self.c, self.R, self.S, self.P, self.mfg
        vend = R("Vn_c1")
        via_end = self.v1h + vend          # how far a via's metal reaches past its centre, along a line
        jw = self.tech.routing_grids["route_m4m3"]["vwidth"]
        hw = self.tech.routing_grids["route_m2m3"]["hwidth"] // 2
        self.variants()
        c.geometry.prefetch(list(self.v.values()))
        pad = S["pad_size"]
        pitch = _snap_up(pad + R("TM1_b"), 2 * mfg)
        m3pad = self.pad_of("Metal3")
        for key in ("upper_track_offset", "crossing_pitch"):
            if S[key] % P or S[key] < 2 * P:
                raise LayoutError(f"{self.tech.path}: style {key} is no multiple of the track pitch of at least two")

        # ---------------- NMOS row (coupling devices next to the axis)
        roles = {"M1": "core", "M2": "core", "M5": "coupling", "M6": "coupling"}
        roles.update({MIRROR[k]: v for k, v in roles.items()})
        H = max(self.finger_nm("core"), self.finger_nm("coupling"), self.finger_nm("dummy_n") if "dummy_n" in self.v else 0)
        dv0 = max(H + R("V1_c1"), self.strap[1] + R("Mn_e") + vend)
        dv0 = _snap_up(dv0, mfg)
        d1_local = dv0 + self.v1h
        yN = _snap_up(d1_local, P) - d1_local
        nm = self.place_row(NMOS_ORDER, roles, yN, self.n_dummies, "dummy_n", "XMDN")
        active_n = [n for n in nm if not n.startswith("XMDN")]
        dummies_n = [n for n in nm if n.startswith("XMDN")]
        d1 = yN + d1_local            # the drain bars' via row, on the track grid
        yg = yN + self.gv             # the gate vias' row
        t_im = d1 + S["upper_track_offset"]
        if P - 2 * via_end < R("Mn_b"):
            raise LayoutError("track pitch too small for stubs from both sides (Mn.b)")

        def xs(dev, kind):
            return [_snap_down(b.cx, mfg) for _, b in dev.pins(kind)]

        # Positions, all taken on the left half (VCO-I); the right half draws their mirror.
        g5, g6, g1, g2 = (xs(nm[n], "G") for n in ("M5", "M6", "M1", "M2"))
        dr5, dr6, dr1, dr2 = (xs(nm[n], "D") for n in ("M5", "M6", "M1", "M2"))
        a5, a6 = -g5[0], -g6[-1]          # coupling gate taps, from the axis: M5's outer gate, M6's inner gate
        delta = a6 - a5
        if delta < S["stub_width"] + R("Mn_b"):
            raise LayoutError("the gate taps of M5 and M6 are too close for two Metal2 stubs")
        x_ipv = g2[-2] if len(g2) > 1 else g2[-1]     # IP onto M2's gate, next to M1
        x_imv = g1[1] if len(g1) > 1 else g1[0]       # IM onto M1's gate, next to M2
        if x_imv - x_ipv < jw + R("Mn_b"):
            raise LayoutError("M1 and M2 are too narrow for the two Metal4 lines that close the pair")
        x_a, x_ims = dr1[0], dr2[-1]                  # M1's outer drain (IP's jog), M2's inner drain (IM up)
        xb1, xb5, x_m6 = dr1[-1], dr5[0], dr6[-1]     # IP's jumper M1 -> M5; M6's drain up to IM's track
        # drops (and pads) of IP and IM: IP's a pad pitch from the axis (a pitch of TopMetal1 clear of QP's pad,
        # the axis shield between their drops), IM's a pitch further out
        xd_ip, xd_im = pitch, 2 * pitch
        x_dip = min(max(-xd_ip, dr5[0]), dr5[-1])     # IP's drop lands on M5's drain bar
        if -xd_im < x_ims:
            raise LayoutError("IM's track cannot reach its drop: the row is narrower than two pad pitches")

        # IP's Metal4 jumper (over M6) must not meet IM's Metal4 lines
        for x in (x_imv, -xd_im):
            if min(xb1, xb5) - hw - R("Mn_b") - jw // 2 < x < max(xb1, xb5) + hw + R("Mn_b") + jw // 2:
                raise LayoutError("IP's jumper over M6 meets one of IM's Metal4 lines")
        for name in active_n:
            self.source_strap_vias(nm[name])
            self.drain_bar(nm[name], dv0)
        # source strap across the active devices, out to node A's line on the axis
        s_pins = [b for n in active_n for _, b in nm[n].pins("S")]
        strap = Box(min(b.cx for b in s_pins) - self.v1h - R("Vn_c1"), yN + self.strap[0],
                    max(b.cx for b in s_pins) + self.v1h + R("Vn_c1"), yN + self.strap[1])
        reach = self.v1h + R("Vn_c1")
        strap = Box(min(_snap_down(strap.x0, mfg), -reach), strap.y0, max(_snap_up(strap.x1, mfg), reach), strap.y1)
        c.rect("Metal2", strap)
        # dummies: every terminal on VSS through Metal1
        core_dummy_m1 = []
        for name in dummies_n:
            dev = nm[name]
            self.gate_bar(dev, net_via=False)
            core_dummy_m1.append(self.tie_rect(dev, dev.pin("ACT").y1))
        top_nmos = max(nm[n].pin("ACT").y1 for n in nm)

        # ---------------- varactor row, above IM's track
        Hp = max(self.finger_nm("varactor"), self.finger_nm("dummy_p") if "dummy_p" in self.v else 0)
        yP = t_im + 2 * P - self.gv
        proles = {"MV1": "varactor", "MV2": "varactor", "MV3": "varactor", "MV4": "varactor"}
        pm = self.place_row(PMOS_ORDER, proles, yP, self.p_dummies, "dummy_p", "XMDP")
        gv1, gv2 = xs(pm["MV1"], "G"), xs(pm["MV2"], "G")
        # MV1's gate drops onto M5's drain bar between the two drops; MV2's onto IM's track
        want = -(xd_ip + xd_im) // 2
        lo, hi = max(dr5[0], gv1[0]), min(dr5[-1], gv1[-1])
        if lo > hi:
            raise LayoutError("MV1 does not lie over M5's drain bar")
        x_v1 = _snap_down(min(max(want, lo), hi), mfg)
        # on IM's track, at MV2's middle gate if it is clear of IM's other via stacks, else on one of them
        taken = (x_ims, x_m6, x_imv, -xd_im)
        clear = jw + R("Mn_b") + m3pad // 2
        lo, hi = max(gv2[0], x_ims), min(gv2[-1], -xd_im)
        free = [x for x in gv2 if lo <= x <= hi and all(abs(x - t) >= clear for t in taken)]
        same = [t for t in taken if gv2[0] <= t <= gv2[-1]]
        if not free and not same:
            raise LayoutError("MV2 does not lie over IM's track")
        mid = gv2[len(gv2) // 2]
        x_v2 = min(free or same, key=lambda x: abs(x - mid))

        # ---------------- each half: gates, drains, varactor gates, drops and pads (the right half mirrored)
        # The right half repeats every shape of the left mirrored, with IP -> QP and IM -> QM, so the device
        # boxes are exact mirrors on the 1 nm grid. Keep the lines of one VCO's two outputs apart, because the
        # capacitance of a differential pair loads each side twice.
        for side in ("left", "right"):
            X = (lambda x: x) if side == "left" else (lambda x: -x)
            dev = (lambda n: nm[n]) if side == "left" else (lambda n: nm[MIRROR[n]])
            pdev = (lambda n: pm[n]) if side == "left" else (lambda n: pm[MIRROR[n]])
            net_p, net_m = HALF_NETS[side]

            def track(y, xa, xb):
                c.track("route_m2m3", y, min(X(xa), X(xb)), max(X(xa), X(xb)))

            self.gate_bar(dev("M5"), via_x=X(g5[0]))
            self.gate_bar(dev("M6"), via_x=X(g6[-1]))
            self.gate_bar(dev("M1"), via_x=X(x_imv))
            self.gate_bar(dev("M2"), via_x=X(x_ipv))
            # the pair closes at the M1/M2 boundary: via stacks from each gate up to a Metal4 line
            for x in (x_ipv, x_imv):
                self.hpad("Metal2", X(x), yg)
                self.stack(X(x), yg, "Metal2", "Metal4")
            # IP: M1's drain bar -> jog -> Metal4 down to M2's gate
            track(d1, x_ipv, x_a)
            c.grid_via("route_m2m3", X(x_a), d1)
            c.grid_via("route_m4m3", X(x_ipv), d1)
            self.vbar(X(x_ipv), yg, d1)
            # IP: jumper on Metal4 over the drain bars, M1 -> M5, over M6
            self.hline(d1, X(xb1), X(xb5), "Metal4")
            for x in (xb1, xb5):
                self.stack(X(x), d1, "Metal2", "Metal4")
            # IM: M2's and M6's drain bars up to IM's track (Metal5, the long run), which runs to IM's drop;
            # Metal4 down to M1's gate
            for x in (x_ims, x_m6):
                self.stub(X(x), d1, t_im + via_end)
                self.stack(X(x), t_im, "Metal2", "Metal5")
            self.hline(t_im, X(x_ims), X(-xd_im), "Metal5")
            c.via("Via4", X(x_imv), t_im)
            self.vbar(X(x_imv), yg, t_im)
            # varactor gates
            self.gate_bar(pdev("MV1"), via_x=X(x_v1))
            self.stub(X(x_v1), yP + self.gpad_bot, d1)
            self.gate_bar(pdev("MV2"), via_x=X(x_v2))
            self.stub(X(x_v2), yP + self.gpad_bot, t_im - via_end)
            self.stack(X(x_v2), t_im, "Metal2", "Metal5")
            # the tops of the drops; IP's pad (TopMetal1) over the drain bars, IM's on its track, diagonal to
            # IP's (no TopMetal1 edges face each other across the differential pair)
            self.stack(X(x_dip), d1, "Metal2", "Metal4")
            c.via("Via4", X(-xd_im), t_im)
            if x_dip != -xd_ip:        # a narrow M5: a Metal5 jog from the drop to the pad
                self.stack(X(x_dip), d1, "Metal4", "Metal5")
                m5 = self.pad_of("Metal5")
                c.rect("Metal5", Box(min(X(x_dip), X(-xd_ip)) - m5 // 2, d1 - m5 // 2,
                                     max(X(x_dip), X(-xd_ip)) + m5 // 2, d1 + m5 // 2))
                self.pad_stack(X(-xd_ip), d1, "Metal5", net_p)
            else:
                self.pad_stack(X(-xd_ip), d1, "Metal4", net_p)
            self.pad_stack(X(-xd_im), t_im, "Metal5", net_m)

        # ---------------- crossing stack: each output to the coupling gate it drives on the other side.
        # Levels from the row down: VSS, IP, -, IM, VSS, QM, -, QP, VSS (a spare level inside each differential
        # pair). Every drop and gate stub runs the full height, so each I output crosses each Q output twice.
        # The stack cannot be a mirror, because the mirror of M5's gate (QP) is M7's gate (IM). It keeps the
        # QVCO's own symmetry IP -> QP -> IM -> QM -> IP instead, with equal lengths, crossings and neighbours,
        # so the four I-Q capacitances are equal.
        Q = S["crossing_pitch"]
        # the substrate tie strip (VSS) under the gate bars, a clearance below them (the bars run its length),
        # its Metal1 centred on the top shield's track g0
        if S["tie_clearance"] < R("M1_e"):
            raise LayoutError(f"{self.tech.path}: style tie_clearance is under the Metal1 space M1.e")
        tg = c.geometry(*self.v["tie"])
        ta = [b for lay, b in tg["shapes"] if tuple(lay) == self.tech.layer("Activ")][0]
        tm1 = [b for lay, b in tg["shapes"] if tuple(lay) == self.tech.layer("Metal1")]
        m1_lo, m1_hi = min(b[1] for b in tm1) - ta[1], max(b[3] for b in tm1) - ta[1]
        g0 = _snap_down(yN + self.gb_y0 - S["tie_clearance"] - (m1_hi - m1_lo) // 2, P)
        strip_bottom = _snap_down(g0 - (m1_lo + m1_hi) // 2, mfg)     # the strip's Activ
        lv = {name: g0 - i * Q for i, name in enumerate(CROSSING_LEVELS) if name}
        y_bot = lv["S2"]
        xI, xM = -x_dip, xd_im                        # the drops, from the axis
        drops = {"IP": -xI, "IM": -xM, "QP": xI, "QM": xM}
        taps = {"IP": a6, "IM": a5, "QP": -a5, "QM": -a6}
        # one length for all four: the tracks to the nearer taps (M5's, M7's) run on past their drops
        ends = {"IP": (-xI, a6), "QP": (-a5, xI + delta), "IM": (-(xM + delta), a5), "QM": (-a6, xM)}
        for net in OUTPUTS:
            c.track("route_m2m3", lv[net], *ends[net])
            c.grid_via("route_m4m3", drops[net], lv[net])
            c.grid_via("route_m2m3", taps[net], lv[net])
            self.stub(taps[net], yN + self.gpad_top, y_bot - via_end)
        for net in OUTPUTS:
            top = d1 if net in ("IP", "QP") else t_im
            self.vbar(drops[net], y_bot, top)
        # VSS shields; a grounded Metal4 line on the axis, between IP's and QP's drops, ties them together,
        # and the top one, over the substrate tie strip, is tied to the strip at both ends (no line beside
        # the outer gate stubs, which would load IP and QM more than QP and IM)
        x_sh = _snap_up(max(a6, xM + delta, xI + delta) + S["shield_overhang"], mfg)
        for name in ("S0", "S1", "S2"):
            c.track("route_m2m3", lv[name], -x_sh, x_sh)
            c.grid_via("route_m4m3", 0, lv[name])
        c.rect("Metal4", Box(-jw // 2, y_bot - via_end, jw // 2, d1 + jw // 2))
        for x in (-x_sh, x_sh):
            self.stack(x, g0, "Metal1", "Metal3")

        # ---------------- bias row: M10 (diode) and M9 (tail, on the axis), below the crossing stack
        Hb = max(self.finger_nm("tail"), self.finger_nm("mirror"))
        dvb = _snap_up(max(Hb + R("V1_c1"), self.strap[1] + R("Mn_e") + vend), mfg)
        # M9's drain bar (node A, with A's pad stack on it) clear of the stack's Metal2 and Metal3
        bar9_top = min(y_bot - via_end - R("Mn_e"), y_bot - hw - R("Mn_b") - m3pad // 2 + via_end) - Q
        yB = _snap_down(bar9_top - (dvb + 2 * self.v1h + vend), mfg)
        tail = self.v["tail"]
        mirror = self.v["mirror"]
        def act_of(cell, params):
            g = c.geometry(cell, params)
            return max((b for lay, b in g["shapes"] if tuple(lay) == self.tech.layer("Activ")),
                       key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        at = act_of(*tail)
        am = act_of(*mirror)
        tail_w = at[2] - at[0]
        x9 = _snap_down(-tail_w // 2, mfg)
        m9 = c.device("M9", tail[0], tail[1], (x9 - at[0], yB - at[1]))
        x10 = x9 - S["device_gap"] - (am[2] - am[0])
        m10 = c.device("M10", mirror[0], mirror[1], (x10 - am[0], yB - am[1]))
        # M10: drain joined to its gate by Metal1; gate via where R1's end will sit
        gb10, gx10 = self.gate_bar(m10)
        for _, b in m10.pins("D"):
            c.rect("Metal1", Box(b.x0, gb10.y0, b.x1, b.y1))
        gb10 = c.rect("Metal1", Box(min(gb10.x0, min(b.x0 for _, b in m10.pins("D"))), gb10.y0,
                                    max(gb10.x1, max(b.x1 for _, b in m10.pins("D"))), gb10.y1))
        self.source_strap_vias(m10)
        self.source_strap_vias(m9)
        bar9 = self.drain_bar(m9, dvb)
        # node A down the axis, from the core strap to M9's drain bar, and its pad on that bar
        wa = S["node_a_width"]
        c.rect("Metal2", Box(-wa // 2, bar9.y0, wa // 2, strap.y1))
        y_a = yB + dvb + self.v1h
        self.pad_stack(0, y_a, "Metal2", "A")
        # R1, turned R270 (lying along x): its left end under M10's gate via
        r_cell, r_params = self.v["bias_r"]
        r_geom = c.geometry(r_cell, r_params)
        pads = sorted((b for lay, b in r_geom["shapes"] if tuple(lay) == self.tech.layer("Metal1")), key=lambda b: b[1])
        # under R270, local (x, y) -> (y, -x)
        left_pad = Box(pads[0][1], -pads[0][2], pads[0][3], -pads[0][0])
        b1 = _snap_down(yB + self.gv - P, P)
        y_r = min(b1 - P, yB + self.gb_y0 - R("M1_b") - left_pad.h // 2)
        rx = gx10 - left_pad.cx
        ry = _snap_down(y_r - left_pad.cy, mfg)
        r1 = c.device("R1", r_cell, r_params, (rx, ry), "R270")
        lp, rp = r1.pin("PLUS"), r1.pin("MINUS")
        lp, rp = (lp, rp) if lp.cx < rp.cx else (rp, lp)
        xl, xr = _snap_down(lp.cx, mfg), _snap_down(rp.cx, mfg)
        c.via("Via1", xl, _snap_down(lp.cy, mfg))
        c.via("Via1", xr, _snap_down(rp.cy, mfg))
        # IBIAS: one Metal2 line from M10's gate via down to R1's left end
        ib = self.stub(xl, yB + self.gpad_top, _snap_down(lp.cy, mfg) - self.v1h - vend)
        yl = _snap_down(ib.cy, mfg)
        c.label("Metal2", ib.cx, yl, "IBIAS", Box(ib.x0, yl - self.v1h, ib.x1, yl + self.v1h))
        # NB: M9's gate via over R1's right end when it lies under M9's gates, else a track between
        reach = self.v1h + R("V1_c1")
        gates9 = [b for _, b in m9.pins("G")]
        if min(g.x0 for g in gates9) + reach <= xr <= max(g.x1 for g in gates9) - reach:
            gb9, gx9 = self.gate_bar(m9, via_x=xr)
            self.stub(xr, yB + self.gpad_top, _snap_down(rp.cy, mfg) - self.v1h - vend)
        else:
            gb9, gx9 = self.gate_bar(m9)
            if abs(gx9 - xr) < S["stub_width"] + R("Mn_b"):
                raise LayoutError("R1's end and M9's gate via are too close for two Metal2 lines")
            self.stub(gx9, yB + self.gpad_top, b1 - self.v1h - vend)
            self.stub(xr, _snap_down(rp.cy, mfg) - self.v1h - vend, b1 + self.v1h + vend)
            c.grid_via("route_m2m3", gx9, b1)
        c.grid_via("route_m2m3", xr, b1)

        # ---------------- VSS: ptap1 columns at both sides, a strip under the NMOS gates
        gap = S["tap_gap"]
        tw = S["tap_width"]
        lefts = [nm[n].pin("ACT").x0 for n in nm] + [m10.pin("ACT").x0, r1.bbox.x0]
        rights = [nm[n].pin("ACT").x1 for n in nm] + [m9.pin("ACT").x1, r1.bbox.x1]
        x_left = _snap_down(min(lefts) - gap - tw, mfg)
        x_right = _snap_up(max(rights) + gap, mfg)
        if -x_left > x_right + tw:
            x_right = -x_left - tw     # keep the columns symmetric about the axis
        else:
            x_left = -(x_right + tw)
        col_bottom = _snap_down(r1.bbox.y0, mfg)
        nwell = span(b for n in pm for b in pm[n].shapes("NWell"))
        col_top = _snap_down(min(top_nmos, nwell.y0 - R("NW_c") - gap), mfg)
        cols = []
        for i, x in enumerate((x_left, x_right)):
            params = self.tm.pcell_params("ptap1", w=self.um(tw), l=self.um(col_top - col_bottom))
            g = c.geometry("ptap1", params)
            a = [b for lay, b in g["shapes"] if tuple(lay) == self.tech.layer("Activ")][0]
            cols.append(c.device(f"TAPP{i + 1}", "ptap1", params, (x - a[0], col_bottom - a[1])))
        # strip between the NMOS gate bars and the crossing stack
        strip_x0, strip_x1 = x_left + tw + gap, x_right - gap
        sp = self.tm.pcell_params("ptap1", w=self.um(strip_x1 - strip_x0), l=self.um(tw))
        g = c.geometry("ptap1", sp)
        a = [b for lay, b in g["shapes"] if tuple(lay) == self.tech.layer("Activ")][0]
        strip = c.device("TAPP3", "ptap1", sp, (strip_x0 - a[0], strip_bottom - a[1]))
        st = strip.pin("TIE")
        v1_reach = self.v1h + R("V1_c1")
        if not st.y0 + v1_reach <= g0 <= st.y1 - v1_reach:
            raise LayoutError("the top VSS shield of the crossing stack does not lie over the substrate tie strip")
        if st.y1 > yN + self.gb_y0 - R("M1_e"):
            raise LayoutError("the substrate tie strip is too near the NMOS gate bars (M1.e)")
        for col in cols:
            t = col.pin("TIE")
            c.rect("Metal1", Box(min(t.x0, st.x0), st.y0, max(t.x1, st.x1), st.y1))
            for dm in core_dummy_m1:
                if abs(dm.cx - t.cx) < abs(dm.cx):
                    c.rect("Metal1", Box(min(t.x0, dm.x0), dm.y0, max(t.x1, dm.x1), dm.y1))
        xl_, yl_ = _snap_down(st.cx, mfg), _snap_down(st.cy, mfg)
        c.label("Metal1", xl_, yl_, "VSS", Box(xl_ - R("M1_a"), st.y0, xl_ + R("M1_a"), st.y1))
        # bias sources: the strap runs from column to column
        bstrap = Box(cols[0].pin("TIE").cx - self.v1h - vend, yB + self.strap[0],
                     cols[1].pin("TIE").cx + self.v1h + vend, yB + self.strap[1])
        c.rect("Metal2", bstrap)
        for col in cols:
            c.via("Via1", _snap_down(col.pin("TIE").cx, mfg), yB + self.sv0 + self.v1h)

        # ---------------- varactor row: the NWell tie strip above it, every stripe up to it
        psd_top = max(b.y1 for n in pm for b in pm[n].shapes("pSD"))
        p_act = span(pm[n].pin("ACT") for n in pm)
        tap_y0 = _snap_up(max(psd_top, yP + Hp) + S["tap_gap"], mfg)
        ntap = self.tm.pcell_params("ntap1", w=self.um(p_act.w), l=self.um(S["ntap_width"]))
        ntap_geom = c.geometry("ntap1", ntap)
        nt_act = [b for lay, b in ntap_geom["shapes"] if tuple(lay) == self.tech.layer("Activ")][0]
        ntap_dev = c.device("TAPN1", "ntap1", ntap, (p_act.x0 - nt_act[0], tap_y0 - nt_act[1]))
        rail = ntap_dev.pin("TIE")
        for name in pm:
            dev = pm[name]
            if name.startswith("XMDP"):
                self.gate_bar(dev, net_via=False)
                self.tie_rect(dev, rail.cy)
            else:
                for _, b in dev.pins("S") + dev.pins("D"):
                    c.rect("Metal1", Box(b.x0, b.y0, b.x1, rail.cy))
        c.rect("NWell", span([b for n in pm for b in pm[n].shapes("NWell")] + ntap_dev.shapes("NWell")))
        xl_, yl_ = _snap_down(rail.cx, mfg), _snap_down(rail.cy, mfg)
        c.label("Metal1", xl_, yl_, "VTUNE", Box(xl_ - R("M1_a"), rail.y0, xl_ + R("M1_a"), rail.y1))

        # ---------------- C1 (cmim) on the axis, below R1 and the bias row
        # C1 is kept clear of every output, with no plate over the core.
        m_cell, m_params = self.v["bias_c"]
        mx, mim, top_plate, bot_plate = self.mim_shapes()
        c1_top = max(mim[3], top_plate[3], bot_plate[3])
        my = _snap_down(min(r1.bbox.y0, col_bottom) - S["bias_gap"] - c1_top, mfg)
        c1 = c.device("C1", m_cell, m_params, (mx, my))
        tp, bp = c1.pin("PLUS"), c1.pin("MINUS")
        m5pad = R("TV1_a") + 2 * R("TV1_c")
        # bottom plate: a via stack from the bias row's source strap (VSS), a Metal5 bar down to the plate
        y_vss = yB + (self.strap[0] + self.strap[1]) // 2
        self.stack(0, y_vss, "Metal2", "Metal5")
        if not (bp.y0 + m5pad // 2 <= y_vss <= bp.y1 - m5pad // 2):
            c.rect("Metal5", Box(-m5pad // 2, min(y_vss - m5pad // 2, bp.y1 - m5pad), m5pad // 2,
                                 max(y_vss + m5pad // 2, bp.y0 + m5pad)))
        # NB: TopMetal1 out of the top plate to the right, down to Metal3 at a Metal5 island
        island = m5pad
        xi = _snap_up(bp.x1 + S["mim_stack_gap"] + island // 2, mfg)
        ye = _snap_down(min(max(b1, tp.y0 + pad // 2), tp.y1 - pad // 2), mfg)
        c.rect("TopMetal1", Box(tp.x1 - pad, ye - pad // 2, xi + island // 2 + R("TV1_d"), ye - pad // 2 + pad))
        c.rect("Metal5", Box(xi - island // 2, ye - island // 2, xi - island // 2 + island, ye - island // 2 + island))
        c.via("TopVia1", xi, ye)
        c.via("Via4", xi, ye)
        c.rect("Metal4", Box(xi - jw // 2, min(ye, b1) - self.v1h - vend, xi - jw // 2 + jw, max(ye, b1) + self.v1h + vend))
        c.grid_via("route_m4m3", xi, b1)
        c.track("route_m2m3", b1, min(xr, gx9), xi)

    def mim_shapes(self):
        """C1's origin x (centred on the axis) and its MIM, top-plate and bottom-plate boxes (local)."""
        m_cell, m_params = self.v["bias_c"]
        g = self.c.geometry(m_cell, m_params)
        def one(name):
            return [b for lay, b in g["shapes"] if tuple(lay) == self.tech.layer(name)][0]
        mim = one("MIM")
        mx = _snap_down(-(mim[2] - mim[0]) // 2, self.mfg) - mim[0]
        return mx, mim, one("TopMetal1"), one("Metal5")

    # ------------------------------------------------------------------ via stacks
    def pad_of(self, metal):
        r = self.tech.metal_rules[metal]
        side = max(r["width"], self.R("Vn_a") + 2 * self.R("Vn_c1"))
        if "area" in r:
            side = max(side, math.isqrt(r["area"]) + 1)
        return _snap_up(side, 2 * self.mfg)

    def stack(self, x, y, bottom, top):
        """Vias from metal `bottom` up to metal `top` at (x, y), with a pad on each metal in between."""
        metals = self.tech.data["metals"]
        i0, i1 = metals.index(bottom), metals.index(top)
        names = {(v["bottom"], v["top"]): name for name, v in self.tech.vias.items()}
        for i in range(i0, i1):
            self.c.via(names[(metals[i], metals[i + 1])], x, y)
            if i + 1 < i1:
                s = self.pad_of(metals[i + 1])
                self.c.rect(metals[i + 1], Box(x - s // 2, y - s // 2, x + s // 2, y + s // 2))

    def pad_stack(self, x, y, bottom, net):
        """From `bottom` up to a TopMetal1 pad at (x, y) that carries the label `net` (None: no label)."""
        R, S = self.R, self.S
        self.stack(x, y, bottom, "Metal5")
        m5 = R("TV1_a") + 2 * R("TV1_c")
        self.c.rect("Metal5", Box(x - m5 // 2, y - m5 // 2, x + m5 // 2, y + m5 // 2))
        self.c.via("TopVia1", x, y)
        p = S["pad_size"]
        box = self.c.rect("TopMetal1", Box(x - p // 2, y - p // 2, x - p // 2 + p, y - p // 2 + p))
        if net:
            self.c.label("TopMetal1", x, y, net, box)


def build(sz: dict, tech, new_canvas, templates_module):
    """Draw qvco_core on a new canvas and return it."""
    canvas = new_canvas()
    try:
        QvcoCore(sz, tech, canvas, templates_module).build()
    except LayoutError as err:
        raise LayoutError(f"qvco_core cannot be drawn for these sizes: {err}") from None
    return canvas
