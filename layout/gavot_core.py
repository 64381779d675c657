# Gavot core layout
import math
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "gavot_core"
PORTS = ["inp", "inm", "vmid", "g", "tup", "tlo", "nb", "pb", "bias_on", "bias_on_b", "vdd", "vss"]

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "hvi": (75, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}

# drawing rules in nm
GRID = 5
SD = 310            # source or drain strip between gates
CUT = 170           # licon and mcon
PAD_GAP = 435       # gate contact pad to diffusion
UNIT_GAP = 500      # diffusion to the next unit's gate pad
BAR_GAP = 300       # diffusion to the gate bar
BAR = 330
STUB = 260          # met1 stub, wide enough to enclose via1
RING_GAP = 450
RING = 410
TRACK = 300
TRACK_PITCH = 600
TRUNK = 400
TRUNK_PITCH = 1000


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


# read the schematic

def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subckts[name]["lines"].append(words)
    return subckts


def flatten(subckts, name, nets, devices):
    body = subckts[name]
    local = dict(zip(body["ports"], nets))
    for words in body["lines"]:
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words if "=" not in w]
        model = plain[-1]
        pins = [local.get(n, n if n in PORTS else f"{name}.{n}") for n in plain[1:-1]]
        if model in subckts:
            flatten(subckts, model, pins, devices)
            continue
        if plain[0][0] not in "xX":
            raise SystemExit(f"gavot_core: {plain[0]} is not a kit device")
        kind = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
                "sky130_fd_pr__res_high_po": "res", "sky130_fd_pr__cap_mim_m3_1": "cap"}.get(model)
        if kind is None:
            raise SystemExit(f"gavot_core: {plain[0]} uses {model}, which the layout cannot draw")
        if plain[0] in devices:
            raise SystemExit(f"gavot_core: {plain[0]} appears twice")
        devices[plain[0]] = {"kind": kind, "pins": pins, "w": float(params["w"]),
                             "l": float(params["l"])}


def read_core():
    subckts = read_subckts([ROOT / "circuits" / f for f in ("core.sp", "inbuf.sp", "tia.sp")])
    devices = {}
    flatten(subckts, CELL, subckts[CELL]["ports"], devices)
    return devices


# placement plan, bottom row first

def units(prefix, letters, middle=None):
    names = [prefix + c for c in letters]
    if middle:
        half = len(names) // 2
        names = names[:half] + [middle] + names[half:]
    return names


def halves(*names):
    first = [f"{n}/0" for n in names]
    second = [f"{n}/1" for n in reversed(names)]
    return first + second


PLAN = [
    ("res", [units("xrt", "1234", None) + ["xrt"] + units("xrt", "5678")]),
    ("n", [["dummy"] + units("xm9", "abcdefgh", "xr13") + ["dummy"],
           ["dummy"] + units("xm5", "abcdefgh", "xr5") + ["dummy"]]),
    ("n", [["dummy"] + units("xm6", "abcdefgh", "xr6") + ["dummy"],
           ["dummy", "xs3", "xs4", "dummy"],
           ["dummy", "xr10", "xclamp_a", "xclamp_s", "dummy"]]),
    ("iso", [["dummy"] + units("xm1", "abcd") + ["dummy"], ["dummy", "xr1", "dummy"],
             ["dummy"] + units("xm1", "efgh") + ["dummy"],
             ["dummy"] + units("xm8", "abcd") + ["dummy"], ["dummy", "xr12", "dummy"],
             ["dummy"] + units("xm8", "efgh") + ["dummy"],
             ["dummy"] + units("xm2", "abcd") + ["dummy"], ["dummy", "xr2", "dummy"],
             ["dummy"] + units("xm2", "efgh") + ["dummy"]]),
    ("p", [["dummy"] + units("xm0", "abcd") + ["dummy"], ["dummy", "xr0", "dummy"],
           ["dummy"] + units("xm0", "efgh") + ["dummy"]]),
    ("p", [["dummy"] + units("xm7", "abcd") + ["dummy"], ["dummy", "xr11", "dummy"],
           ["dummy"] + units("xm7", "efgh") + ["dummy"],
           ["dummy"] + halves("xs1", "xs2") + ["dummy"]]),
    ("p", [["dummy"] + units("xm3", "abcd") + ["dummy"], ["dummy", "xr3", "dummy"],
           ["dummy"] + units("xm3", "efgh") + ["dummy"]]),
    ("p", [["dummy"] + units("xm4", "abcdefgh", "xr4") + ["dummy"],
           ["dummy", "xr7", "xr8", "xr9", "xs0", "xclamp_b", "dummy"]]),
    ("n", [["dummy"] + halves("xn_bot_copy", "xn_bot_diode") + ["dummy"],
           ["dummy"] + halves("xn_top_copy", "xn_top_hand") + ["dummy"],
           ["dummy", "xn_top_hand_cas", "xn_top_copy_cas", "xn_bot_cas", "xn_top_bleed", "dummy"],
           ["dummy", "xn_top_start_diode", "xn_top_start", "xn_top_start_off", "dummy"]]),
    ("n", [["dummy", "xn_botw_diode_a", "xn_botw_feedback/0", "xn_botw_feedback/1",
            "xn_botw_diode_b", "dummy"],
           ["dummy", "xn_botw_out_a", "xn_botw_level/0", "xn_botw_level/1", "xn_botw_out_b", "dummy"]]),
    ("p", [["dummy"] + halves("xp_top_copy", "xp_top_diode") + ["dummy"],
           ["dummy"] + halves("xp_bot_copy", "xp_bot_hand") + ["dummy"],
           ["dummy", "xp_topw_diode_a", "xp_topw_feedback/0", "xp_topw_feedback/1",
            "xp_topw_diode_b", "dummy"],
           ["xp_bot_bleed", "xp_top_start_src"]]),
    ("p", [["xp_top_cas"], ["xp_topw_level"], ["dummy", "xp_topw_out_a", "xp_topw_out_b", "dummy"],
           ["xp_bot_hand_cas"], ["xp_bot_copy_cas"]]),
    ("cap", [["xcg", "xcr", "xcs"]]),
]


def fingers(width, length):
    """Finger count from W and L alone, so that every device of one size has the same finger width."""
    widest = 10.0 if length < 2 else 22.0
    if width <= widest:
        return 1
    count = 2 * math.ceil(width / (2 * widest))
    while nm(width / count) * count != nm(width):
        count += 2
    return count


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.stubs = []      # (x, top, net, layer)
        self.regions = {k: db.Region() for k in ("nwell", "dnwell", "hvi")}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin=0):
        """Centred array of square cuts inside a box."""
        pitch = size + space
        count_x = max(1, (x1 - x0 - 2 * margin + space) // pitch)
        count_y = max(1, (y1 - y0 - 2 * margin + space) // pitch)
        start_x = x0 + ((x1 - x0) - (count_x * pitch - space)) // 2 // GRID * GRID
        start_y = y0 + ((y1 - y0) - (count_y * pitch - space)) // 2 // GRID * GRID
        for i in range(count_x):
            for j in range(count_y):
                self.box(layer, start_x + i * pitch, start_y + j * pitch,
                         start_x + i * pitch + size, start_y + j * pitch + size)

    def stub(self, x, top, net, layer="met1"):
        self.stubs.append((x, top, net, layer))

    # draw one transistor part with its lower left gate pad at (x0, y0)
    def mos(self, kind, x0, y0, nets, width, length, count):
        finger_w, l_nm = nm(width), nm(length)
        diff_x0 = x0 + BAR + PAD_GAP
        diff_x1 = diff_x0 + count * l_nm + (count + 1) * SD
        self.box("diff", diff_x0, y0, diff_x1, y0 + finger_w)
        implant = "nsdm" if kind == "nfet" else "psdm"
        self.box(implant, diff_x0 - 125, y0 - 125, diff_x1 + 125, y0 + finger_w + 125)

        # gate fingers and bar
        bar_y1 = y0 - BAR_GAP
        bar_y0 = bar_y1 - BAR
        for i in range(count):
            gx = diff_x0 + SD + i * (l_nm + SD)
            self.box("poly", gx, bar_y0, gx + l_nm, y0 + finger_w + 130)
        self.box("poly", x0, bar_y0, diff_x0 + SD + (count - 1) * (l_nm + SD) + l_nm, bar_y1)

        # gate contact
        cx = x0 + (BAR - CUT) // 2
        cy = bar_y0 + (BAR - CUT) // 2
        self.box("licon", cx, cy, cx + CUT, cy + CUT)
        self.box("npc", cx - 100, cy - 100, cx + CUT + 100, cy + CUT + 100)
        self.box("li", cx, bar_y0, cx + CUT, bar_y1)
        self.box("mcon", cx, cy, cx + CUT, cy + CUT)
        self.box("met1", cx + CUT // 2 - STUB // 2, cy - 60, cx + CUT // 2 + STUB // 2, cy + CUT + 60)
        self.stub(cx + CUT // 2, cy + CUT + 60, nets["g"])

        # source and drain strips
        rows = max(1, (finger_w - 120 - CUT) // (2 * CUT) + 1)
        first = y0 + (finger_w - (2 * rows - 1) * CUT) // 2 // GRID * GRID
        for j in range(count + 1):
            sx = diff_x0 + (SD - CUT) // 2 + j * (l_nm + SD)
            for r in range(rows):
                self.box("licon", sx, first + 2 * r * CUT, sx + CUT, first + 2 * r * CUT + CUT)
            li_y0, li_y1 = first - 80, first + (2 * rows - 1) * CUT + 80
            self.box("li", sx, li_y0, sx + CUT, li_y1)
            mcons = max(1, (li_y1 - li_y0 - CUT) // 360 + 1)
            m_first = li_y0 + (li_y1 - li_y0 - (mcons * 360 - 190)) // 2 // GRID * GRID
            for r in range(mcons):
                self.box("mcon", sx, m_first + r * 360, sx + CUT, m_first + r * 360 + CUT)
            top = m_first + (mcons - 1) * 360 + CUT + 60
            self.box("met1", sx + CUT // 2 - STUB // 2, m_first - 60, sx + CUT // 2 + STUB // 2, top)
            self.stub(sx + CUT // 2, top, nets["s"] if j % 2 == 0 else nets["d"])
        return db.Box(x0, bar_y0, diff_x1, y0 + finger_w + 130), diff_x1 + UNIT_GAP

    # tap ring around a box, tied to a net by a stub at its lower left corner
    def ring(self, inner, net, tap_kind):
        outer = inner.enlarged(RING, RING)
        ring = db.Region(outer) - db.Region(inner)
        self.top.shapes(self.index["tap"]).insert(ring)
        implant = db.Region(outer.enlarged(125, 125)) - db.Region(inner.enlarged(-125, -125))
        self.top.shapes(self.index["nsdm" if tap_kind == "n" else "psdm"]).insert(implant)
        mid = inner.enlarged(RING // 2, RING // 2)
        li = db.Region(mid.enlarged(CUT // 2, CUT // 2)) - db.Region(mid.enlarged(-CUT // 2, -CUT // 2))
        self.top.shapes(self.index["li"]).insert(li)
        for x0, y0, x1, y1 in ((mid.left, mid.bottom, mid.right, mid.bottom), (mid.left, mid.top, mid.right, mid.top),
                               (mid.left, mid.bottom, mid.left, mid.top), (mid.right, mid.bottom, mid.right, mid.top)):
            # keep the side contacts clear of the corners
            end = 200 if y0 == y1 else 600
            length = max(x1 - x0, y1 - y0) - 2 * end
            count = max(1, length // 500)
            for k in range(count + 1):
                t = end + k * length // count // GRID * GRID
                px, py = (x0 + t, y0) if y0 == y1 else (x0, y0 + t)
                self.box("licon", px - CUT // 2, py - CUT // 2, px + CUT // 2, py + CUT // 2)

        # corner contact
        cx, cy = mid.left, mid.bottom + 400
        self.box("mcon", cx - CUT // 2, cy - CUT // 2, cx + CUT // 2, cy + CUT // 2)
        self.box("met1", cx - STUB // 2, cy - CUT // 2 - 60, cx + STUB // 2, cy + CUT // 2 + 60)
        self.stub(cx, cy + CUT // 2 + 60, net)
        return outer

    def resistor(self, x0, y0, nets, width, length):
        w_nm, l_nm = nm(width), nm(length)
        head = 2160
        y1 = y0 + 2 * head + l_nm
        self.box("poly", x0, y0, x0 + w_nm, y1)
        self.box("polyres", x0, y0 + head, x0 + w_nm, y0 + head + l_nm)
        for layer in ("rpm", "psdm", "npc"):
            self.box(layer, x0 - 200, y0 - 200, x0 + w_nm + 200, y1 + 200)
        slots = max(1, (w_nm - 160 + 520) // 710)
        start = x0 + (w_nm - (slots * 710 - 520)) // 2 // GRID * GRID
        for hy, net, side in ((y0 + 80, nets[1], 1), (y1 - head + 80, nets[0], 0)):
            for k in range(slots):
                self.box("licon", start + k * 710, hy, start + k * 710 + 190, hy + 2000)
            self.box("li", x0 + 80, hy - 80, x0 + w_nm - 80, hy + 2080)
            # contact on the right half at the bottom head, left half at the top head
            mx = x0 + w_nm - 500 if side else x0 + 500
            self.cuts("mcon", mx - CUT // 2, hy, mx + CUT // 2, hy + 2000, CUT, 190)
            top = hy + 2000 + 60
            self.box("met1", mx - STUB // 2, hy - 60, mx + STUB // 2, top)
            self.stub(mx, top, net)
        return db.Box(x0 - 200, y0 - 200, x0 + w_nm + 200, y1 + 200), x0 + w_nm + 1500

    def mim(self, x0, y0, nets, width, length):
        w_nm, l_nm = nm(width), nm(length)
        self.box("capm", x0, y0, x0 + w_nm, y0 + l_nm)
        self.box("met3", x0 - 140, y0 - 140, x0 + w_nm + 140, y0 + l_nm + 140)
        self.cuts("via3", x0, y0, x0 + w_nm, y0 + l_nm, 200, 400, margin=140)
        # top plate reaches a met3 landing beside the bottom plate
        land = x0 + w_nm + 140 + 1200
        self.box("met4", x0 - 65, y0 - 65, land + 800, y0 + l_nm + 65)
        self.box("met3", land, y0, land + 800, y0 + l_nm)
        self.cuts("via3", land, y0, land + 800, y0 + l_nm, 200, 400, margin=100)
        self.stub(land + 400, y0 + 100, nets[0], "met3")
        self.stub(x0 + w_nm // 2, y0 - 100, nets[1], "met3")
        return db.Box(x0 - 140, y0 - 140, land + 800, y0 + l_nm + 140), land + 800 + 2000


def row_nets(kind, groups, devices):
    nets = set()
    for group in groups:
        for entry in group:
            if entry != "dummy":
                pins = devices[entry.partition("/")[0]]["pins"]
                nets.update(pins[:2] if kind in ("res", "cap") else pins)
    return nets | ({"vdd"} if kind == "iso" else set())


def part_of(entry):
    name, _, part = entry.partition("/")
    return name, (2 if part else 1)


def build(devices):
    drawing = Drawing()
    placed = {}
    row_y = 0
    right = 0
    row_tracks = []
    previous_kind = None
    for kind, groups in PLAN:
        stubs_before = len(drawing.stubs)
        gap_before = 5000 if "iso" in (kind, previous_kind) else 2500
        row_y += gap_before if previous_kind else 0
        base = row_y + TRACK_PITCH * (len(row_nets(kind, groups, devices)) + 1)
        x = 0
        outers = []

        # draw each group with its guard ring
        for group in groups:
            first_unit = next((e for e in group if e != "dummy"), None)
            if first_unit is None:
                raise SystemExit("gavot_core: a group holds only dummies")
            ref = devices[first_unit.partition("/")[0]]
            if kind == "res":
                for entry in group:
                    dev = devices[entry]
                    placed[entry] = placed.get(entry, 0) + 1
                    _, x = drawing.resistor(x, base, dev["pins"], dev["w"], dev["l"])
                continue
            if kind == "cap":
                for entry in group:
                    dev = devices[entry]
                    placed[entry] = placed.get(entry, 0) + 1
                    _, x = drawing.mim(x, base + 1000, dev["pins"], dev["w"], dev["l"])
                continue
            body = ref["pins"][3]
            group_x0 = x + RING + RING_GAP + (1000 if kind == "iso" else 0)
            x = group_x0
            content = db.Box()
            for entry in group:
                if entry == "dummy":
                    nets = {"d": body, "g": body, "s": body}
                    count = 1
                    width, length = ref["w"] / fingers(ref["w"], ref["l"]), ref["l"]
                    dev_kind = ref["kind"]
                else:
                    name, parts = part_of(entry)
                    dev = devices[name]
                    if dev["pins"][3] != body or dev["kind"] != ref["kind"]:
                        raise SystemExit(f"gavot_core: {name} does not share its group's well")
                    placed[name] = placed.get(name, 0) + 1 / parts
                    d, g, s, _ = dev["pins"]
                    nets = {"d": d, "g": g, "s": s}
                    total = fingers(dev["w"], dev["l"])
                    if total % parts:
                        raise SystemExit(f"gavot_core: {name} has {total} fingers, which do not split in {parts}")
                    count = total // parts
                    width, length, dev_kind = dev["w"] / total, dev["l"], dev["kind"]
                box, x = drawing.mos(dev_kind, x, base + (4000 if kind == "iso" else 1500), nets, width,
                                     length, count)
                content += box
            inner = content.enlarged(RING_GAP, RING_GAP)
            outer = drawing.ring(inner, body, "n" if kind == "p" else "p")
            if kind == "p":
                drawing.regions["nwell"].insert(outer.enlarged(330, 330))
                drawing.regions["hvi"].insert(outer.enlarged(830, 830))
            if kind == "n":
                drawing.regions["hvi"].insert(outer.enlarged(500, 500))
            if kind == "iso":
                outers.append(outer.enlarged(600, 600))
            x = outer.right + (3000 if kind in ("p", "iso") else 1000)
        # one deep n-well under the row's pockets, with n-well dividers between them
        if kind == "iso":
            pockets = db.Region()
            for o in outers:
                pockets.insert(o)
            deep = pockets.bbox().enlarged(1600, 1600)
            drawing.regions["dnwell"].insert(deep)
            ring = db.Region(deep.enlarged(400, 400)) - pockets
            drawing.regions["nwell"] += ring
            drawing.regions["hvi"].insert(deep.enlarged(900, 900))
            # n-tap along the bottom of the ring
            ty = deep.bottom + 300
            drawing.box("tap", deep.left + 200, ty, deep.right - 200, ty + RING)
            drawing.box("nsdm", deep.left + 75, ty - 125, deep.right - 75, ty + RING + 125)
            drawing.box("li", deep.left + 200, ty + 120, deep.right - 200, ty + 290)
            drawing.cuts("licon", deep.left + 300, ty + 120, deep.right - 300, ty + 290, CUT, 330)
            cx = deep.left + 600
            drawing.box("mcon", cx - CUT // 2, ty + 120, cx + CUT // 2, ty + 290)
            drawing.box("met1", cx - STUB // 2, ty + 60, cx + STUB // 2, ty + 350)
            drawing.stub(cx, ty + 350, "vdd")
        # note the row's nets for its tracks
        row_stubs = drawing.stubs[stubs_before:]
        nets = []
        for _, _, net, _ in row_stubs:
            if net not in nets:
                nets.append(net)
        row_tracks.append((kind, row_y, base, nets, stubs_before, len(drawing.stubs)))
        row_top = drawing.top.bbox().top
        for region in drawing.regions.values():
            if not region.is_empty():
                row_top = max(row_top, region.bbox().top)
        right = max(right, drawing.top.bbox().right)
        row_y = row_top
        previous_kind = kind

    # every device is placed once
    missing = [n for n in devices if abs(placed.get(n, 0) - 1) > 1e-9]
    if missing:
        raise SystemExit(f"gavot_core: placed other than once: {', '.join(sorted(missing))}")
    return drawing, row_tracks, right


def route(drawing, row_tracks, right):
    """Lay each row's tracks under it and join shared nets on met3 trunks at the right."""
    rows_of = {}
    for index, (_, _, _, nets, _, _) in enumerate(row_tracks):
        for net in nets:
            rows_of.setdefault(net, set()).add(index)
    trunk_nets = [n for n in PORTS] + sorted(n for n, rows in rows_of.items() if len(rows) > 1 and n not in PORTS)
    trunk_x = {net: right + 3000 + i * TRUNK_PITCH for i, net in enumerate(trunk_nets)}
    spans = {}
    for kind, row_y, base, nets, first, last in row_tracks:
        track_y = {net: base - 600 - i * TRACK_PITCH for i, net in enumerate(nets)}
        xs = {}
        for x, top, net, layer in drawing.stubs[first:last]:
            y = track_y[net]
            xs.setdefault(net, []).append(x)
            if layer == "met1":
                drawing.box("met1", x - STUB // 2, y - 160, x + STUB // 2, top)
                drawing.box("via1", x - 75, y - 75, x + 75, y + 75)
            else:
                lo, hi = sorted((y - 200, top))
                drawing.box("met3", x - 200, lo, x + 200, hi)
                drawing.box("via2", x - 100, y - 100, x + 100, y + 100)
        for net, y in track_y.items():
            x0 = min(xs[net]) - 300
            x1 = max(xs[net]) + 300
            if net in trunk_x:
                x1 = trunk_x[net] + 300
                drawing.box("via2", trunk_x[net] - 100, y - 100, trunk_x[net] + 100, y + 100)
                lo, hi = spans.get(net, (y, y))
                spans[net] = (min(lo, y), max(hi, y))
            drawing.box("met2", x0, y - TRACK // 2, x1, y + TRACK // 2)
        if track_y and min(track_y.values()) < row_y + 300:
            raise SystemExit(f"gavot_core: the tracks of a {kind} row overlap the row below")
    for net, x in trunk_x.items():
        if net not in spans:
            raise SystemExit(f"gavot_core: port {net} reaches no device")
        lo, hi = spans[net]
        drawing.box("met3", x - TRUNK // 2, lo - 300, x + TRUNK // 2, hi + 300)
        if net in PORTS:
            drawing.box("met3_pin", x - TRUNK // 2, hi - 300, x + TRUNK // 2, hi + 300)
            drawing.top.shapes(drawing.index["met3_label"]).insert(db.Text(net, db.Trans(x, hi)))


def finish(drawing):
    for name in ("nwell", "dnwell", "hvi"):
        merged = drawing.regions[name].merged().sized(1000).sized(-1000)
        drawing.top.shapes(drawing.index[name]).insert(merged)


def main():
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / f"{CELL}.gds"
    print(f"gavot_core: reading the schematic")
    devices = read_core()
    print(f"gavot_core: placing {len(devices)} devices")
    drawing, row_tracks, right = build(devices)
    print("gavot_core: routing")
    route(drawing, row_tracks, right)
    finish(drawing)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    box = drawing.top.dbbox()
    print(f"gavot_core: wrote {out}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
