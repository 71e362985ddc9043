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

# M2 stands upside down, its gates up among M1's drains (IP) and its drains down among M1's gates (IM),
# so the cross-coupled pair needs no strap across the row
FLIPPED = ("M2",)

# output nets of each half
HALF_NETS = {"left": ("IP", "IM"), "right": ("QP", "QM")}
OUTPUTS = ["IP", "IM", "QP", "QM"]

# crossing stack levels, from the NMOS row down (S: VSS shield)
CHUNK = 4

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
        # The Metal1 gate bar holds rows of contacts and of Via1, so it is a wide line (M1.e) and its
        # Metal2 strap keeps Mn.e from the source strap above it.
        rows = int(tech.data["style"]["gate_contact_rows"])      # a count, not a length
        self.contact_rows = rows
        self.pb_top = -R("Gat_c")                                   # the PCell's gate ends
        self.gb_y1 = -max(R("M1_e"), R("Mn_e"))                      # Metal1 gate bar
        self.cy1 = self.gb_y1 - R("M1_c1")
        self.cy0 = self.cy1 - (rows * R("Cnt_a") + (rows - 1) * R("Cnt_b"))
        self.pb_bot = self.cy0 - R("Cnt_d")                          # poly bar holds the contacts (Cnt.d)
        if -self.cy1 < R("Cnt_e") or self.pb_top - self.cy1 < R("Cnt_d"):
            raise LayoutError("gate contacts too near the diffusion (Cnt.e, Cnt.d)")
        via_rows = rows * R("V1_a") + (rows - 1) * R("V1_b") + 2 * R("V1_c") + 4 * self.mfg
        self.gb_y0 = min(self.cy0 - R("M1_c1"), self.gb_y1 - via_rows)
        self.gv = (self.gb_y0 + self.gb_y1) // 2                     # gate via centre
        self.gpad_top = self.gv + self.v1h + R("Vn_c1")             # Metal2 over the gate via
        self.gpad_bot = self.gv - self.v1h - R("Vn_c1")
        # Source strap (Metal2 across the row, Via1 rows on each source stripe), centred on the shortest
        # NMOS finger, clear of the gate straps under it: the strap is node A and the gate straps are outputs.
        finger = min(tech.nm(sz[role]["w_um"] / sz[role]["ng"]) for role in ("core", "coupling", "tail", "mirror"))
        low = max(self.gpad_top, self.gb_y1) + R("Mn_e") + R("Vn_c1")
        rows = max(1, min(S["source_strap_height"], finger - 2 * R("V1_c1")) // (v1 + R("V1_b")))
        tall = rows * v1 + (rows - 1) * R("V1_b")
        self.sv0 = _snap_up(max(R("V1_c1"), low, (finger - tall) // 2), self.mfg)
        self.strap_cuts = rows
        self.strap = (self.sv0 - R("Vn_c1"), self.sv0 + tall + R("Vn_c1"))
        self.strap_m1_top = self.sv0 + tall + R("V1_c1")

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
        if g.get("drawn_as", "pmos") != "pmos":
            raise LayoutError(f"varactor: drawn_as '{g['drawn_as']}' is not drawn by this generator, which draws "
                              "the varactor as the kit's pmos PCell")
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
        _, params = self.v[role]
        return self.tech.nm(float(params["w"].rstrip("u")) / int(params["ng"]))

    # ------------------------------------------------------------------ MOS helpers
    def place_row(self, order_left, roles, y, dummies, dummy_role, prefix_dummy, flipped=()):
        """Place a mirrored row; returns {name: Device}. order_left runs from the axis outward.

        A device named in flipped is turned upside down (MX, its Q partner R180).
        """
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
            cell, params = self.v[role]
            if nl in flipped:
                oy = y + a[3]
                placed[nl] = c.device(nl, cell, params, (ox, oy), "MX")
                placed[nr] = c.device(nr, cell, params, (-ox, oy), "R180")
            else:
                oy = y - a[1]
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

    @staticmethod
    def band(dev, lo, hi) -> tuple[int, int]:
        """A band given from the diffusion's gate side (lo < hi, negative outside it), as global y0, y1.

        A device turned upside down (MX, or R180 for its Q partner) has its gates above its diffusion.
        """
        act = dev.pin("ACT")
        if dev.transform in ("MX", "R180"):
            return act.y1 - hi, act.y1 - lo
        return act.y0 + lo, act.y0 + hi

    def gate_bar_box(self, dev) -> Box:
        """The Metal1 gate bar that gate_bar draws for dev, without a net via."""
        R = self.R
        centres = [_snap_down(b.cx, self.mfg) for _, b in dev.pins("G")]
        y0, y1 = self.band(dev, self.gb_y0, self.gb_y1)
        gb = Box(centres[0] - R("Cnt_a") // 2 - R("M1_c1"), y0, centres[-1] - R("Cnt_a") // 2 + R("Cnt_a") + R("M1_c1"), y1)
        length = _snap_up(math.ceil(R("M1_d") / gb.h), 2 * self.mfg)
        if gb.w < length:
            cx = _snap_down(gb.cx, self.mfg)
            gb = Box(cx - length // 2, gb.y0, cx + length // 2, gb.y1)
        return gb

    def gate_bar(self, dev, via_x=None, net_via=True):
        """Poly bar under the fingers with its contacts, its Metal1 bar, and a Via1 at via_x."""
        c, R = self.c, self.R
        gates = [b for _, b in dev.pins("G")]
        half = (R("Cnt_a") + 2 * R("Cnt_d")) // 2
        centres = [_snap_down(g.cx, self.mfg) for g in gates]
        y0, y1 = self.band(dev, self.pb_bot, self.pb_top)
        pb = Box(min(min(g.x0 for g in gates), centres[0] - half), y0, max(max(g.x1 for g in gates), centres[-1] + half), y1)
        c.rect("GatPoly", pb)
        # a contact on every finger, and as many between fingers as the contact space allows
        step = R("Cnt_a") + R("Cnt_b") + self.mfg
        fill = []
        for a, b in zip(centres, centres[1:]):
            n = (b - a) // step - 1
            fill += [_snap_down(a + (b - a) * (k + 1) // (n + 1), self.mfg) for k in range(max(n, 0))]
        for x in centres + fill:
            for k in range(self.contact_rows):
                lo = self.cy0 + k * (R("Cnt_a") + R("Cnt_b"))
                cy0, cy1 = self.band(dev, lo, lo + R("Cnt_a"))
                c.rect("Cont", Box(x - R("Cnt_a") // 2, cy0, x - R("Cnt_a") // 2 + R("Cnt_a"), cy1))
        y0, y1 = self.band(dev, self.gb_y0, self.gb_y1)
        gb = Box(centres[0] - R("Cnt_a") // 2 - R("M1_c1"), y0, centres[-1] - R("Cnt_a") // 2 + R("Cnt_a") + R("M1_c1"), y1)
        if via_x is None:
            via_x = _snap_down(gb.cx, self.mfg)
        if net_via:
            reach = self.v1h + R("V1_c1")
            gb = gb.union(Box(via_x - reach, gb.y0, via_x + reach, gb.y1))
            c.via("Via1", via_x, sum(self.band(dev, self.gv, self.gv)) // 2, bdir="h", tdir="v")
        # the bar alone meets the Metal1 area rule (M1.d)
        length = _snap_up(math.ceil(R("M1_d") / gb.h), 2 * self.mfg)
        if gb.w < length:
            cx = _snap_down(gb.cx, self.mfg)
            gb = Box(cx - length // 2, gb.y0, cx + length // 2, gb.y1)
        c.rect("Metal1", gb)
        return gb, via_x

    def source_strap_vias(self, dev):
        y0 = dev.pin("ACT").y0
        for _, b in dev.pins("S"):
            if b.y1 - y0 < self.strap_m1_top:
                raise LayoutError(f"{dev.name}: a finger of {self.um(b.y1 - y0):g} um is too narrow for the source "
                                  f"strap (needs {self.um(self.strap_m1_top):g} um)")
            self.c.via("Via1", _snap_down(b.cx, self.mfg), y0 + (self.strap[0] + self.strap[1]) // 2, rows=self.strap_cuts)

    def drain_bar(self, dev, dv0, cuts=1):
        """Drain stripes up to `cuts` rows of Via1 from dv0 and a Metal2 bar over them; returns the bar."""
        c, R = self.c, self.R
        ds = [b for _, b in dev.pins("D")]
        tall = cuts * R("V1_a") + (cuts - 1) * R("V1_b")
        ends = self.band(dev, dv0 + tall + R("V1_c1"), dv0 + tall + R("V1_c1"))[0]
        vias = sum(self.band(dev, dv0, dv0 + tall)) // 2
        for b in ds:
            c.rect("Metal1", Box(b.x0, min(b.y0, ends), b.x1, max(b.y1, ends)))
            c.via("Via1", _snap_down(b.cx, self.mfg), vias, rows=cuts)
        xs = [_snap_down(b.cx, self.mfg) for b in ds]
        y_a, y_b = self.band(dev, dv0 - R("Vn_c1"), dv0 + tall + R("Vn_c1"))
        bar = Box(min(xs) - self.v1h - R("Vn_c"), y_a, max(xs) + self.v1h + R("Vn_c"), y_b)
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

    def build(self):
        """Draw the cell, C1 under the bias row, clear of the outputs."""
        # Floorplan from top to bottom, mirrored about x = 0 (the axis through node A):
        #   NWell tie strip    ntap1, VTUNE
        #   varactor row       XMDP1 MV2 MV1 | MV3 MV4 XMDP2, pmos in one NWell
        #   IP / QP bus        TopMetal1, over the drain stacks and the varactor gate stacks
        #   NMOS row           XMDN1 M2 M1 M6 M5 | M7 M8 M3 M4 XMDN2
        #   IM / QM bus        TopMetal1, over the gate bars and the substrate tie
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
        m3pad = self.pad_of("Metal3")
        if S["crossing_pitch"] % P or S["crossing_pitch"] < 2 * P:
            raise LayoutError(f"{self.tech.path}: style crossing_pitch is no multiple of the track pitch of at least two")

        # ---------------- NMOS row (coupling devices next to the axis)
        roles = {"M1": "core", "M2": "core", "M5": "coupling", "M6": "coupling"}
        roles.update({MIRROR[k]: v for k, v in roles.items()})
        H = max(self.finger_nm("core"), self.finger_nm("coupling"), self.finger_nm("dummy_n") if "dummy_n" in self.v else 0)
        dv0 = max(H + R("V1_c1"), self.strap[1] + R("Mn_e") + vend)
        dv0 = _snap_up(dv0, mfg)
        d1_local = dv0 + self.v1h
        yN = _snap_up(d1_local, P) - d1_local
        nm = self.place_row(NMOS_ORDER, roles, yN, self.n_dummies, "dummy_n", "XMDN", flipped=FLIPPED)
        active_n = [n for n in nm if not n.startswith("XMDN")]
        dummies_n = [n for n in nm if n.startswith("XMDN")]
        d1 = yN + d1_local            # the drain bars' via row, on the track grid
        if P - 2 * via_end < R("Mn_b"):
            raise LayoutError("track pitch too small for stubs from both sides (Mn.b)")

        def xs(dev, kind):
            return [_snap_down(b.cx, mfg) for _, b in dev.pins(kind)]

        # Positions, all taken on the left half (VCO-I); the right half draws their mirror.
        bars = {}
        for name in active_n:
            self.source_strap_vias(nm[name])
            bars[name] = self.drain_bar(nm[name], dv0, cuts=2)
        # source strap across the active devices, out to node A's line on the axis
        s_pins = [b for n in active_n for _, b in nm[n].pins("S")]
        strap = Box(min(b.cx for b in s_pins) - self.v1h - R("Vn_c1"), yN + self.strap[0],
                    max(b.cx for b in s_pins) + self.v1h + R("Vn_c1"), yN + self.strap[1])
        reach = self.v1h + R("Vn_c1")
        strap = Box(min(_snap_down(strap.x0, mfg), -reach), strap.y0, max(_snap_up(strap.x1, mfg), reach), strap.y1)
        self.stack_box(strap, "Metal2", "Metal3")
        # dummies: every terminal on VSS through Metal1
        core_dummy_m1 = []
        for name in dummies_n:
            dev = nm[name]
            self.gate_bar(dev, net_via=False)
            core_dummy_m1.append(self.tie_rect(dev, dev.pin("ACT").y1))
        top_nmos = max(nm[n].pin("ACT").y1 for n in nm)

        # ---------------- varactor row, above IP's bus
        Hp = max(self.finger_nm("varactor"), self.finger_nm("dummy_p") if "dummy_p" in self.v else 0)
        yP = d1 + S["varactor_offset"] - self.gv
        proles = {"MV1": "varactor", "MV2": "varactor", "MV3": "varactor", "MV4": "varactor"}
        pm = self.place_row(PMOS_ORDER, proles, yP, self.p_dummies, "dummy_p", "XMDP")

        # ---------------- RF bands (left half; the right half is their mirror)
        # Each output runs on a TopMetal1 bus, IP over the drain stacks and IM over the gate bars. Every device
        # terminal reaches its bus through via arrays and wide straps.
        tv1 = R("TV1_a") + 2 * R("TV1_c") + 2 * mfg   # a Metal5 landing that holds one TopVia1 row, centred
        sw, sg = S["rf_strap_width"], S["rf_strap_gap"]
        wide = R("Mn_e")
        upright = [n for n in active_n if n not in FLIPPED + tuple(MIRROR[f] for f in FLIPPED)]
        ds0 = min(bars[n].y0 for n in upright)      # drain stacks, Metal2 to Metal5
        ds1 = max(max(bars[n].y1 for n in upright), ds0 + _snap_up(tv1 + R("TV1_a") + R("TV1_b"), 2 * mfg))
        if ds1 + wide > yP + self.gb_y0:
            raise LayoutError("no room between the drain stacks and the varactor gates")
        vs0, vs1 = yP + self.gb_y0, yP + self.gb_y1                # varactor gate bars
        if vs0 - wide < ds1:
            raise LayoutError("the varactor gate stacks meet the drain stacks")
        gs1 = yN + self.gb_y1                       # gate stacks, Metal2 over the gate bars and down
        gs0 = gs1 - S["gate_stack_height"]
        # IP's bus over the drain stacks and on towards the varactors
        edge = R("TV1_d") - R("TV1_c")
        ip_bus = (ds0 - edge, ds1 + edge + S["bus_extra_ip"])
        im_bus = (ip_bus[0] - S["bus_gap"] - S["bus_height_im"], ip_bus[0] - S["bus_gap"])
        x_axis_gap = S["bus_axis_gap"] // 2
        gbars = {n: self.gate_bar_box(nm[n]) for n in ("M1", "M2", "M5", "M6")}
        vbars = {n: self.gate_bar_box(pm[n]) for n in ("MV1", "MV2")}
        left_end = min(b.x0 for b in list(bars.values()) + list(gbars.values())) - S["bus_margin"] - R("TV1_d")

        # the cross-coupled pair: IP above (M1's drain stack and M2's gate stack, one block), IM below
        # (M1's gate stack and M2's drain stack, one block)
        g1, g2, b1, b2 = gbars["M1"], gbars["M2"], bars["M1"], bars["M2"]
        pair_top = Box(min(g2.x0, b1.x0), ds0, max(g2.x1, b1.x1), ds1)
        pair_bot = Box(min(b2.x0, g1.x0), gs0, max(b2.x1, g1.x1), gs1)
        if not (ds0 <= g2.y0 and g2.y1 <= ds1 and b2.y0 >= gs0):
            raise LayoutError("M2's gate bar or drain bar lies outside the pair's stacks")
        # IM's straps down from M6's drain stack
        b6, v2 = bars["M6"], vbars["MV2"]
        im_straps6 = self.strap_positions(b6.x0, b6.x1, sw, 2 * sg)
        # IM's riser up to MV2's gate stack, on Metal5 where no IP metal lies: from M6's drain stack where
        # MV2 lies over M6, else from IM's bus
        if vbars["MV1"].x0 - v2.x1 < wide:
            raise LayoutError("the gate stacks of MV1 and MV2 are too close")
        taken = [bars["M5"], vbars["MV1"], g2, b1]
        free = [(v2.x0, v2.x1)]
        for t in taken:
            free = [piece for lo, hi in free
                    for piece in ((lo, min(hi, t.x0 - wide)), (max(lo, t.x1 + wide), hi)) if piece[1] > piece[0]]
        lo, hi = max(free, key=lambda piece: piece[1] - piece[0], default=(0, 0))
        if hi - lo < R("Mn_a"):
            raise LayoutError("no room under MV2 for IM's riser to its varactor")
        over6 = Box(max(lo, b6.x0), ds0, min(hi, b6.x1), vs1)
        risers = [over6] if over6.w >= tv1 else []
        riser = None if risers else Box(lo, im_bus[0], lo + min(hi - lo, sw), vs1)
        # a riser between M2 and M1 splits IP's block over the pair in two
        if riser is not None and pair_top.x0 < riser.x0 < pair_top.x1:
            tops = [Box(g2.x0, ds0, g2.x1, ds1), Box(b1.x0, ds0, b1.x1, ds1)]
        else:
            tops = [pair_top]

        for side in ("left", "right"):
            X = (lambda x: x) if side == "left" else (lambda x: -x)
            dev = (lambda n: nm[n]) if side == "left" else (lambda n: nm[MIRROR[n]])
            pdev = (lambda n: pm[n]) if side == "left" else (lambda n: pm[MIRROR[n]])
            net_p, net_m = HALF_NETS[side]

            def box(x0, y0, x1, y1):
                return Box(min(X(x0), X(x1)), y0, max(X(x0), X(x1)), y1)

            # gate bars: Metal1 over the poly, a Via1 row into a Metal2 strap
            for n in ("M5", "M6", "M1", "M2"):
                self.gate_bar(dev(n), net_via=False)
            for n in ("MV1", "MV2"):
                self.gate_bar(pdev(n), net_via=False)
            for n in ("M5", "M6"):
                g = gbars[n]
                x1 = min(g.x1, -(S["node_a_width"] // 2 + wide))
                self.gate_stack(box(g.x0, g.y0, g.x1, g.y1), box(g.x0, g.y0, x1, gs1), "Metal2")
            # the pair: IP's block over M1's drains and M2's gates, IM's over M1's gates and M2's drains
            self.gate_stack(box(g1.x0, g1.y0, g1.x1, g1.y1), box(pair_bot.x0, pair_bot.y0, pair_bot.x1, pair_bot.y1),
                            "Metal5")
            self.gate_stack(box(g2.x0, g2.y0, g2.x1, g2.y1), box(tops[0].x0, ds0, tops[0].x1, ds1), "Metal5")
            for t in tops[1:]:
                self.stack_box(box(t.x0, ds0, t.x1, ds1), "Metal2", "Metal5")
            for n in ("MV1", "MV2"):
                g = vbars[n]
                self.gate_stack(box(g.x0, g.y0, g.x1, g.y1), box(g.x0, vs0, g.x1, vs1), "Metal5")

            # drain stacks of the coupling devices: IP's on M5, IM's on M6
            for n in ("M5", "M6"):
                b = bars[n]
                self.stack_box(box(b.x0, ds0, b.x1, ds1), "Metal2", "Metal5")

            # IP: TopVia1 rows from its drain stacks into its bus
            bus_p = c.rect("TopMetal1", box(left_end, ip_bus[0], -x_axis_gap, ip_bus[1]))
            # M5 may lie inside the gap at the axis, joined to the bus through MV1's gate stack alone
            for t in tops:
                self.via_fill("TopVia1", box(t.x0, ds0, t.x1, ds1), within=bus_p)
            self.via_fill("TopVia1", box(bars["M5"].x0, ds0, bars["M5"].x1, ds1), within=bus_p, optional=True)
            # MV1's gate stack joined to M5's drain stack where they lie over each other
            g, b = vbars["MV1"], bars["M5"]
            self.stack_box(box(max(g.x0, b.x0), ds0, min(g.x1, b.x1), vs1), "Metal2", "Metal5", vias=False)

            # IM: its bus over the gate bars; the pair's lower block, straps down from M6, MV2 from above M6
            bus_m = c.rect("TopMetal1", box(left_end, im_bus[0], -x_axis_gap, im_bus[1]))
            plate_m = c.rect("Metal5", box(pair_bot.x0, im_bus[0], pair_bot.x1, gs1))
            self.via_fill("TopVia1", plate_m, within=bus_m)
            for x in im_straps6:
                self.via_fill("TopVia1", c.rect("Metal5", box(x, im_bus[0], x + sw, ds1)), within=bus_m)
            for r in risers:
                c.rect("Metal5", box(r.x0, ds0, r.x1, vs1))
            if riser is not None:
                self.via_fill("TopVia1", c.rect("Metal5", box(riser.x0, riser.y0, riser.x1, riser.y1)), within=bus_m,
                              optional=True)

            # port labels at the middle of each bus
            for net, bus in ((net_p, bus_p), (net_m, bus_m)):
                xl, yl = _snap_down(bus.cx, mfg), _snap_down(bus.cy, mfg)
                half = R("TM1_a") // 2
                c.label("TopMetal1", xl, yl, net, Box(xl - half, max(bus.y0, yl - half), xl + half, min(bus.y1, yl + half)))

        # ---------------- crossing stack: each output to the coupling gates it drives on the other side.
        # Levels from the row down: VSS, IP, -, IM, VSS, QM, -, QP, VSS (a spare level inside each differential
        # pair). The four tracks run the same length, and every drop and gate stub runs the full height, so in
        # the stack a line of one VCO crosses both outputs of the other equally.
        # The stack cannot be a mirror, because the mirror of M5's gate (QP) is M7's gate (IM). It keeps the
        # QVCO's own symmetry IP -> QP -> IM -> QM -> IP instead.
        Q = S["crossing_pitch"]
        wt, wd, wsb = S["crossing_track_width"], S["crossing_drop_width"], S["crossing_stub_width"]
        if Q - wt < wide:
            raise LayoutError(f"{self.tech.path}: crossing tracks of {self.um(wt):g} um leave under Mn.e between levels")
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
        lo_end = y_bot - wt // 2

        # left half: IP's and IM's drops between QP's stubs under M5, QM's stubs under M6
        g5b, g6b, b5 = gbars["M5"], gbars["M6"], bars["M5"]
        hi5 = min(g5b.x1, -(S["node_a_width"] // 2 + wide)) - wide
        lo5 = g5b.x0
        unit = wsb + wd + 2 * sg
        n5 = (hi5 - lo5 + sg) // unit
        stubs_qp, drops_ip, drops_im = [], [], []
        drop_w = {net: wd for net in OUTPUTS}
        if n5 >= 2:
            x = lo5 + (hi5 - lo5 + sg - n5 * unit) // 2
            for k in range(n5):
                stubs_qp.append(_snap_down(x + wsb // 2, mfg))
                (drops_ip if (n5 - 1 - k) % 2 == 0 else drops_im).append(_snap_down(x + wsb + sg + wd // 2, mfg))
                x += unit
        else:
            # a narrow M5: one stub across it, a narrow IP drop at its inner end, IM's drop beside it over M6
            narrow = _snap_up(R("Vn_a") + 2 * R("Vn_c1"), 2 * mfg)
            drop_w["IP"] = drop_w["QP"] = narrow
            stubs_qp.append(_snap_down((lo5 + hi5) // 2, mfg))
            drops_ip.append(_snap_down(min(b5.x1, hi5) - narrow // 2, mfg))
            drops_im.append(_snap_down(min(lo5 - sg, -x_axis_gap - R("TV1_d")) - wd // 2, mfg))
        for x in drops_ip:
            if not b5.x0 + drop_w["IP"] // 2 <= x <= b5.x1 - drop_w["IP"] // 2:
                raise LayoutError("an IP drop misses M5's drain stack")
        if max(drops_im) + wd // 2 + R("TV1_d") > -x_axis_gap:
            raise LayoutError("an IM drop lies outside IM's bus")
        hi6 = min(g6b.x1, min(stubs_qp) - wsb - wide if n5 >= 2 else g6b.x1)
        stubs_qm = [x + wsb // 2 for x in self.strap_positions(g6b.x0, hi6, wsb, 2 * sg)]
        # the right half is their mirror under IP -> QP -> IM -> QM -> IP
        left = {"drop": {"IP": drops_ip, "IM": drops_im}, "stub": {"QP": stubs_qp, "QM": stubs_qm}}
        turn = {"IP": "QP", "IM": "QM", "QP": "IM", "QM": "IP"}
        drops = {net: list(xs_) for net, xs_ in left["drop"].items()}
        stubs = {net: list(xs_) for net, xs_ in left["stub"].items()}
        for kind, table in (("drop", drops), ("stub", stubs)):
            for net, xs_ in left[kind].items():
                table[turn[net]] = [-x for x in xs_]
        reach_x = max(abs(x) for xs_ in list(drops.values()) + list(stubs.values()) for x in xs_) + wd // 2
        x_tr = _snap_up(reach_x, mfg)

        # tracks, drops, stubs and their via arrays
        tracks = {net: c.rect("Metal3", Box(-x_tr, lv[net] - wt // 2, x_tr, lv[net] - wt // 2 + wt)) for net in OUTPUTS}
        for net in OUTPUTS:
            for x in stubs[net]:
                s2 = c.rect("Metal2", Box(x - wsb // 2, lo_end, x - wsb // 2 + wsb, gs1))
                t = tracks[net]
                self.via_fill("Via2", Box(s2.x0, t.y0, s2.x1, t.y1))
            width = drop_w[net]
            for x in drops[net]:
                top = ds1 if net in ("IP", "QP") else im_bus[1] - edge
                d4 = c.rect("Metal4", Box(x - width // 2, lo_end, x - width // 2 + width, top))
                t = tracks[net]
                self.via_fill("Via3", Box(d4.x0, t.y0, d4.x1, t.y1))
                if net in ("IM", "QM"):
                    # two TopVia1 rows and columns into the bus
                    island = c.rect("Metal5", Box(d4.x0 - sg, top - tv1 - R("TV1_a") - R("TV1_b"), d4.x1 + sg, top))
                    self.via_fill("Via4", island)
                    bus = Box(left_end, im_bus[0], -x_axis_gap, im_bus[1])
                    self.via_fill("TopVia1", island, within=bus if x < 0 else Box(x_axis_gap, bus.y0, -left_end, bus.y1))
        # node A's strap on Metal4 as well, broken where IP's and QP's drops cross it
        cuts = sorted((x - drop_w[net] // 2 - wide, x + drop_w[net] // 2 + wide) for net in ("IP", "QP") for x in drops[net])
        pieces, x0 = [], strap.x0
        for lo, hi in cuts + [(strap.x1, strap.x1)]:
            if lo - x0 >= tv1:
                pieces.append(Box(x0, strap.y0, lo, strap.y1))
            x0 = max(x0, hi)
        for piece in pieces:
            c.rect("Metal4", piece)
            self.via_fill("Via3", piece)

        # VSS shields; a grounded Metal4 line on the axis ties them together, and the top one, over the
        # substrate tie strip, is tied to the strip at both ends
        x_sh = _snap_up(x_tr + S["shield_overhang"], mfg)
        for name in ("S0", "S1", "S2"):
            c.track("route_m2m3", lv[name], -x_sh, x_sh)
            c.grid_via("route_m4m3", 0, lv[name])
        c.rect("Metal4", Box(-jw // 2, y_bot - via_end, jw // 2, lv["S0"] + via_end))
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
        # node A's pad over M9's drain bar, via rows from Metal2 up, two TopVia1 cuts into TopMetal1
        y_a = yB + dvb + self.v1h
        a2 = Box(-pad // 2, bar9.y0, pad // 2, bar9.y1)
        self.stack_box(a2, "Metal2", "Metal4")
        tv = R("TV1_a") + 2 * R("TV1_c") + 2 * mfg
        a5 = c.rect("Metal5", Box(-pad // 2, y_a - tv // 2, pad // 2, y_a - tv // 2 + tv))
        self.via_fill("Via4", a2)
        wa5 = 2 * R("TV1_a") + R("TV1_b") + 2 * R("TV1_d")
        a_pad = c.rect("TopMetal1", Box(-wa5 // 2, y_a - pad // 2, wa5 // 2, y_a - pad // 2 + pad))
        self.via_fill("TopVia1", a5, within=a_pad)
        c.label("TopMetal1", 0, y_a, "A", a_pad)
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
            _, gx9 = self.gate_bar(m9, via_x=xr)
            self.stub(xr, yB + self.gpad_top, _snap_down(rp.cy, mfg) - self.v1h - vend)
        else:
            _, gx9 = self.gate_bar(m9)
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
            t = col.pin("TIE")
            self.via_fill("Via1", Box(t.x0, bstrap.y0, t.x1, bstrap.y1))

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
    def via_fill(self, name, box: Box, within: Box | None = None, optional=False):
        """As many cuts of via `name` as fit in box, enclosed by both metals; within: the top metal's box.

        optional: draw nothing where no cut fits, and say so by returning False.
        """
        v, mfg = self.tech.vias[name], self.mfg
        size, space = v["size"], v["space"]
        horizontal = box.w >= box.h
        def margins(enc):
            side, cap = enc
            return (cap, side) if horizontal else (side, cap)
        bx, by = margins(v["bottom_enc"])
        tx, ty = margins(v["top_enc"])
        if within is None:
            region = Box(box.x0 + max(bx, tx), box.y0 + max(by, ty), box.x1 - max(bx, tx), box.y1 - max(by, ty))
        else:
            region = Box(max(box.x0 + bx, within.x0 + tx), max(box.y0 + by, within.y0 + ty),
                         min(box.x1 - bx, within.x1 - tx), min(box.y1 - by, within.y1 - ty))
        cols = (region.w - 2 * mfg + space) // (size + space)
        rows = (region.h - 2 * mfg + space) // (size + space)
        if cols < 1 or rows < 1:
            if optional:
                return False
            raise LayoutError(f"no room for a {name} cut in {self.um(box.w):g} x {self.um(box.h):g} um")
        # an array over three cuts both ways needs the wider array space (V1.b1, Vn.b1): keep to three rows
        if name != "TopVia1" and cols > 3 and rows > 3:
            if horizontal:
                rows = 3
            else:
                cols = 3
        d = "h" if horizontal else "v"
        cx, cy = _snap_down(region.cx, mfg), _snap_down(region.cy, mfg)
        chunk = CHUNK
        n, along = (cols, True) if horizontal else (rows, False)
        if n <= chunk:
            self.c.via(name, cx, cy, cols=cols, rows=rows, bdir=d, tdir=d)
            return
        pitch = size + space
        groups = (n + 1) // (chunk + 1)
        sizes = [chunk] * groups
        used = sum(sizes) + (groups - 1)
        start = -(used * pitch - space) // 2
        pos = 0
        for k in sizes:
            mid = start + pos * pitch + (k * pitch - space) // 2
            mid = _snap_down(mid, mfg)
            if along:
                self.c.via(name, cx + mid, cy, cols=k, rows=rows, bdir=d, tdir=d)
            else:
                self.c.via(name, cx, cy + mid, cols=cols, rows=k, bdir=d, tdir=d)
            pos += k + 1

    def stack_box(self, box: Box, bottom, top, vias=None):
        """Metal from `bottom` to `top` over box, with via arrays filling it (or the box `vias`; False: none)."""
        metals = self.tech.data["metals"]
        names = {(v["bottom"], v["top"]): name for name, v in self.tech.vias.items()}
        i0, i1 = metals.index(bottom), metals.index(top)
        for i in range(i0, i1 + 1):
            self.c.rect(metals[i], box)
        for i in range(i0, i1 if vias is not False else i0):
            self.via_fill(names[(metals[i], metals[i + 1])], vias or box)

    def gate_stack(self, bar: Box, strap: Box, top):
        """A Via1 row along a Metal1 gate bar into a Metal2 strap, stacked up to `top`."""
        self.via_fill("Via1", Box(max(bar.x0, strap.x0), max(bar.y0, strap.y0), min(bar.x1, strap.x1), min(bar.y1, strap.y1)))
        self.stack_box(strap, "Metal2", top)

    @staticmethod
    def strap_positions(x0, x1, width, gap):
        """Left edges of straps of `width` spread evenly from x0 to x1, `gap` apart at least."""
        if x1 - x0 < width:
            raise LayoutError(f"no room for a strap of {width} nm in {x1 - x0} nm")
        n = max(1, (x1 - x0 + gap) // (width + gap))
        step = (x1 - x0 - width) // (n - 1) if n > 1 else 0
        start = x0 if n > 1 else x0 + (x1 - x0 - width) // 2
        return [_snap_down(start + k * step, 5) for k in range(n)]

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


def build(sz: dict, tech, new_canvas, templates_module):
    """Draw qvco_core on a new canvas and return it."""
    canvas = new_canvas()
    try:
        QvcoCore(sz, tech, canvas, templates_module).build()
    except LayoutError as err:
        raise LayoutError(f"qvco_core cannot be drawn for these sizes: {err}") from None
    return canvas
