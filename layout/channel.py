# Channel layout on IHP SG13G2, run by `make layout` under klayout -zz
import os

import pya

OUT = os.environ.get("LAYOUT_OUT", "build/layout")

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
VIA1 = (19, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# routing in um
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.24
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.3
DEVICE_GAP = 1.2
WELL_GAP = 2.0
ROW_GAP = 1.6
TAP_REACH = 24.0
CONTACT_RISE = 0.5


def um(value):
    return int(round(value * 1000))


class Sheet:
    """One flat cell: rows of devices, a channel of tracks above each row, trunks on the right."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.variants = {}
        self.rows = []

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def boxes(self, cell, layer):
        index = self.layout.layer(*layer)
        found = [shape.bbox() for shape in cell.each_shape(index)]
        return sorted(([b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000] for b in found),
                      key=lambda b: (b[0], b[1]))

    def row(self, tracks, gap=ROW_GAP):
        row = Row(self, tracks, gap)
        self.rows.append(row)
        return row

    def place(self, cell, x, y):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def finish(self, trunks, ports):
        """Stack the rows, draw stubs, tracks and trunks, and label the ports."""
        y = 0.0
        for row in self.rows:
            y = row.draw(y + row.gap)
        right = max(row.x for row in self.rows) + 1.0
        trunk_x = {net: right + TRUNK_PITCH * (index + 0.5) for index, net in enumerate(trunks)}
        reach = {}
        for row in self.rows:
            for net, track_y in row.track_y.items():
                xs = [pin["x"] for pin in row.pins if pin["net"] == net]
                if net in trunk_x:
                    xs.append(trunk_x[net])
                    self.via2(trunk_x[net], track_y)
                    reach.setdefault(net, []).append(track_y)
                if len(xs) < 2 and net not in trunk_x:
                    raise ValueError(f"net {net} has one pin in its channel and no trunk")
                self.box(METAL2, min(xs) - 0.2, track_y - TRACK_WIDTH / 2, max(xs) + 0.2, track_y + TRACK_WIDTH / 2)
        for net, x in trunk_x.items():
            low, high = min(reach[net]) - 0.2, max(reach[net]) + 0.2
            if net in ports:
                high += 1.0
                self.box(METAL3_PIN, x - TRUNK_WIDTH / 2, high - 0.6, x + TRUNK_WIDTH / 2, high)
                self.label(METAL3_PIN, x, high - 0.3, ports[net])
            self.box(METAL3, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        seen = {}
        for row in self.rows:
            for net in row.track_y:
                seen.setdefault(net, []).append(row)
        for net, rows in seen.items():
            if len(rows) > 1 and net not in trunk_x:
                raise ValueError(f"net {net} spans {len(rows)} channels and has no trunk")
        return y


class Row:
    def __init__(self, sheet, tracks, gap):
        self.sheet = sheet
        self.tracks = list(tracks)
        self.gap = gap
        self.items = []
        self.pins = []
        self.track_y = {}
        self.x = 0.0
        self.bulk = None
        self.last_tap = None

    def well_break(self, bulk):
        if self.bulk is not None and bulk != self.bulk:
            self.x += WELL_GAP
        self.bulk = bulk

    def mos(self, kind, w, l, drain, gate, source, bulk):
        """One single-finger sg13_hv device, source on the left."""
        if kind == "p":
            self.well_break(bulk)
        if self.last_tap is None or self.x - self.last_tap > TAP_REACH or kind == "p" and self.items[-1]["bulk"] != bulk:
            # latch-up rules want a tie within 20 um of every diffusion
            self.tap("n" if kind == "p" else "p", bulk)
        cell = self.sheet.pcell("nmosHV" if kind == "n" else "pmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
        active = self.sheet.boxes(cell, ACTIV)[-1]
        self.items.append({"kind": kind, "cell": cell, "x": self.x, "w": w, "l": l, "bulk": bulk,
                           "nets": (source, gate, drain)})
        self.x += active[2] + DEVICE_GAP

    def tap(self, kind, net):
        """Substrate tie (p) or well tie (n) with one stub."""
        if kind == "n":
            self.well_break(net)
            cell = self.sheet.pcell("ntap1", {"w": "1u", "l": "1u"})
        else:
            cell = self.sheet.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
        active = self.sheet.boxes(cell, ACTIV)[-1]
        self.last_tap = self.x
        self.items.append({"kind": "tap" + kind, "cell": cell, "x": self.x, "w": active[3], "bulk": net,
                           "nets": (net,)})
        self.x += active[2] + DEVICE_GAP

    def draw(self, base):
        sheet = self.sheet
        top = base + max(item["w"] for item in self.items)
        contact = top + CONTACT_RISE
        first_track = contact + 0.16 + 0.7
        for index, net in enumerate(self.tracks):
            self.track_y[net] = first_track + index * TRACK_PITCH
        end = first_track + len(self.tracks) * TRACK_PITCH

        for item in self.items:
            x = item["x"]
            sheet.place(item["cell"], x, base)
            if item["kind"].startswith("tap"):
                metal = sheet.boxes(item["cell"], METAL1)[0]
                self.stub(x + (metal[0] + metal[2]) / 2, base + metal[3], item["nets"][0])
                continue
            metal = sheet.boxes(item["cell"], METAL1)
            poly = sheet.boxes(item["cell"], POLY)[0]
            source, gate, drain = item["nets"]
            self.stub(x + (metal[0][0] + metal[0][2]) / 2, base + metal[0][3], source)
            self.stub(x + (metal[-1][0] + metal[-1][2]) / 2, base + metal[-1][3], drain)
            gate_x = x + (poly[0] + poly[2]) / 2
            sheet.box(POLY, x + poly[0], base + poly[3] - 0.01, x + poly[2], contact + 0.16 + 0.07)
            sheet.box(CONT, gate_x - 0.08, contact, gate_x + 0.08, contact + 0.16)
            self.stub(gate_x, contact - 0.05, gate)

        # wells, one for each run of PMOS devices on the same bulk
        runs = []
        for index, item in enumerate(self.items):
            if item["kind"] not in ("p", "tapn"):
                continue
            if runs and runs[-1][0] == item["bulk"] and runs[-1][2] == index - 1:
                runs[-1][1].append(item)
                runs[-1][2] = index
            else:
                runs.append([item["bulk"], [item], index])
        for bulk, items, _ in runs:
            left = min(item["x"] for item in items) - 0.62
            right = max(item["x"] + sheet.boxes(item["cell"], ACTIV)[-1][2] for item in items) + 0.62
            sheet.box(NWELL, left, base - 0.62, right, top + 0.62)

        # thick oxide over every device of the row, gate contacts included
        mos = [item for item in self.items if item["kind"] in ("n", "p")]
        if mos:
            left = min(item["x"] for item in mos) - 0.7
            right = max(item["x"] + sheet.boxes(item["cell"], ACTIV)[-1][2] for item in mos) + 0.7
            sheet.box(THICK_OXIDE, left, base - 0.7, right, contact + 0.6)
        return end

    def stub(self, x, y, net):
        if net not in self.tracks:
            raise ValueError(f"net {net} has no track in its row")
        self.pins.append({"x": x, "net": net})
        track = self.track_y[net]
        self.sheet.box(METAL1, x - 0.08, y, x + 0.08, track)
        self.sheet.via1(x, track)


# rectifier: pass switches, flip mirror and the replica of the summing input
def rectifier(sheet, net):
    nmos = sheet.row([net("vss"), net("rep"), net("rep_1"), net("rep_2"), net("stand_1"), net("stand_2"),
                      net("vg"), net("f"), net("fd"), net("q"), net("qb"), net("outa"), net("outb"), net("iout")])
    nmos.mos("n", 2, 1, net("vg"), net("vg"), net("rep"), net("vss"))
    for index in (1, 2):
        nmos.mos("n", 0.5, 10, net("rep"), net("rep"), net(f"rep_{index}"), net("vss"))
        nmos.mos("n", 0.5, 10, net(f"rep_{index}"), net("rep"), net("vss"), net("vss"))
    for index in (1, 2):
        nmos.mos("n", 0.5, 10, net("f"), net("rep"), net(f"stand_{index}"), net("vss"))
        nmos.mos("n", 0.5, 10, net(f"stand_{index}"), net("rep"), net("vss"), net("vss"))
    nmos.mos("n", 2, 1, net("fd"), net("vg"), net("f"), net("vss"))
    nmos.mos("n", 0.5, 0.45, net("qb"), net("q"), net("vss"), net("vss"))
    nmos.mos("n", 0.5, 0.45, net("outb"), net("q"), net("iout"), net("vss"))
    nmos.mos("n", 0.5, 0.45, net("outa"), net("q"), net("f"), net("vss"))
    nmos.mos("n", 0.5, 0.45, net("outa"), net("qb"), net("iout"), net("vss"))
    nmos.mos("n", 0.5, 0.45, net("outb"), net("qb"), net("f"), net("vss"))
    nmos.tap("p", net("vss"))

    pmos = sheet.row([net("vdd"), net("ib"), net("vg"), net("fd"), net("iout"), net("q"), net("qb")])
    for index in range(10):
        pmos.mos("p", 1, 10, net("ib"), net("ib"), net("vdd"), net("vdd"))
    pmos.mos("p", 1, 10, net("vg"), net("ib"), net("vdd"), net("vdd"))
    for index in range(2):
        pmos.mos("p", 2, 10, net("fd"), net("fd"), net("vdd"), net("vdd"))
        pmos.mos("p", 2, 10, net("iout"), net("fd"), net("vdd"), net("vdd"))
    pmos.mos("p", 0.5, 0.4, net("qb"), net("q"), net("vdd"), net("vdd"))
    pmos.tap("n", net("vdd"))


def build(name, blocks, trunks, ports):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    sheet = Sheet(layout, name)
    for block, net in blocks:
        block(sheet, net)
    sheet.finish(trunks, ports)
    os.makedirs(OUT, exist_ok=True)
    layout.write(os.path.join(OUT, f"{name}.gds"))
    return layout


def local(prefix, ports):
    return lambda name: ports.get(name, f"{prefix}_{name}")


rectifier_ports = {name: name for name in ("vdd", "vss", "outa", "outb", "q", "ib", "iout")}
build("rectifier", [(rectifier, local("rec", rectifier_ports))],
      ["vdd", "vss", "ib", "q", "outa", "outb", "iout", "rec_vg", "rec_fd", "rec_qb"],
      rectifier_ports)
