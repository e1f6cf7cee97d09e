# Channel layout on IHP SG13G2, run by `make layout` under klayout -zz
import os

import pya

OUT = "build/layout"

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
VIA2 = (29, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# routing in um
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.2
TRUNK_PITCH = 1.5
TRUNK_WIDTH = 0.3
DEVICE_GAP = 1.2
WELL_GAP = 2.0
ROW_GAP = 1.6
BLOCK_GAP = 8.0
RING_MARGIN = 3.0
TAP_REACH = 24.0
CONTACT_RISE = 0.5
RESISTOR_PITCH = 1.6


def um(value):
    return int(round(value * 1000))


class Sheet:
    """One flat cell: rows of devices, a channel of tracks above each row, Metal3 trunks between rows."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.variants = {}
        self.rows = []
        self.rings = []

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

    def boxes(self, cell, layer, rotation=0):
        index = self.layout.layer(*layer)
        turn = pya.Trans(rotation, False, 0, 0)
        found = [(turn * shape.bbox()) for shape in cell.each_shape(index)]
        return sorted(([b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000] for b in found),
                      key=lambda b: (b[0], b[1]))

    def place(self, cell, x, y, rotation=0):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, um(x), um(y))))

    def row(self, net, tracks, gap=ROW_GAP, pitch=TRACK_PITCH):
        row = Row(self, net, [[net(name) for name in lane.split("/")] for lane in tracks.split()], gap)
        row.pitch = pitch
        self.rows.append(row)
        return row

    def ring(self, first, last, net):
        """Substrate ring around rows first to last (indices into the rows drawn so far)."""
        self.rings.append((first, last, net))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def finish(self, ports, probes=()):
        """Stack the rows, draw stubs, tracks, trunks and rings, and label the ports and probed nets."""
        y = 0.0
        for row in self.rows:
            y = row.draw(y + row.gap)
        width = max(row.x for row in self.rows)

        for first, last, net in self.rings:
            low = self.rows[first].base - RING_MARGIN
            high = self.rows[last].end + 0.6
            self.substrate_ring(-RING_MARGIN, low, width + RING_MARGIN, high)
            for row in self.rows[first:last + 1]:
                if net in row.track_y:
                    row.pins.append({"x": -RING_MARGIN + 0.39, "net": net})
                    self.via1(-RING_MARGIN + 0.39, row.track_y[net])

        # a trunk for every net in more than one channel, and for every port
        channels = {}
        for row in self.rows:
            for net in row.track_y:
                channels.setdefault(net, []).append(row)
        trunks = [net for net, rows in channels.items() if len(rows) > 1 or net in ports]
        for port in ports:
            if port not in channels:
                raise ValueError(f"port {port} has no track")

        # each trunk goes to the free slot nearest the middle of its pins, longest first
        placed = []
        trunk_x = {}
        spans = {}
        for net in trunks:
            ys = [row.track_y[net] for row in channels[net]]
            xs = sorted(pin["x"] for row in channels[net] for pin in row.pins if pin["net"] == net)
            spans[net] = (min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 0.8), xs[len(xs) // 2])
        for net in sorted(trunks, key=lambda name: spans[name][0] - spans[name][1]):
            low, high, middle = spans[net]
            slot = round(middle / TRUNK_PITCH)
            for step in range(400):
                x = (slot + (step + 1) // 2 * (1 if step % 2 else -1)) * TRUNK_PITCH
                if all(abs(x - other) >= TRUNK_PITCH or high + 0.3 < bottom or low - 0.3 > top
                       for other, bottom, top in placed):
                    break
            placed.append((x, low, high))
            trunk_x[net] = x

        for row in self.rows:
            spans_on_lane = {}
            for net, track_y in row.track_y.items():
                xs = [pin["x"] for pin in row.pins if pin["net"] == net]
                if net in trunk_x:
                    xs.append(trunk_x[net])
                    self.via2(trunk_x[net], track_y)
                if len(xs) < 2:
                    raise ValueError(f"net {net} has one pin in its channel and no trunk")
                right = max(max(xs), min(xs) + 0.4)
                for left_other, right_other, other in spans_on_lane.get(track_y, []):
                    if min(xs) - 1.0 < right_other and right + 1.0 > left_other:
                        raise ValueError(f"nets {net} and {other} overlap on one track")
                spans_on_lane.setdefault(track_y, []).append((min(xs), right, net))
                self.box(METAL2, min(xs) - 0.2, track_y - TRACK_WIDTH / 2, right + 0.2, track_y + TRACK_WIDTH / 2)
        for net, x in trunk_x.items():
            low, high, _ = spans[net]
            self.box(METAL3, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
            if net in ports:
                self.box(METAL3_PIN, x - TRUNK_WIDTH / 2, high - 0.6, x + TRUNK_WIDTH / 2, high)
                self.label(METAL3_PIN, x, high - 0.3, ports[net])

        # internal nets that a bench probes keep their schematic path in the extraction
        for net, text in probes:
            row = next((row for row in self.rows if net in row.track_y), None)
            if row is None:
                raise ValueError(f"probed net {net} has no track")
            x = min(pin["x"] for pin in row.pins if pin["net"] == net)
            self.label(METAL2_TEXT, x, row.track_y[net], text)

    def substrate_ring(self, x1, y1, x2, y2):
        width = 0.78
        for left, bottom, right, top in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                                         (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box(ACTIV, left, bottom, right, top)
            self.box(PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
            self.box(METAL1, left, bottom, right, top)
            horizontal = right - left > top - bottom
            length = (right - left) if horizontal else (top - bottom)
            start = 0.3 if horizontal else width + 0.3
            count = int((length - 2 * start) / 0.36)
            for index in range(count):
                offset = start + index * 0.36
                for across in (0.14, 0.48):
                    if horizontal:
                        self.box(CONT, left + offset, bottom + across, left + offset + 0.16, bottom + across + 0.16)
                    else:
                        self.box(CONT, left + across, bottom + offset, left + across + 0.16, bottom + offset + 0.16)


class Row:
    def __init__(self, sheet, net, tracks, gap):
        self.sheet = sheet
        self.net = net
        self.tracks = tracks
        self.gap = gap
        self.items = []
        self.pins = []
        self.track_y = {}
        self.x = 0.0
        self.bulk = None
        self.last_tap = None
        self.base = 0.0
        self.end = 0.0

    def skip(self, width):
        self.x += width

    def well_break(self, bulk):
        if self.bulk is not None and bulk != self.bulk:
            self.x += WELL_GAP
        self.bulk = bulk

    def mos(self, kind, w, l, drain, gate, source, bulk, joined=False):
        """One single-finger sg13_hv device, source on the left."""
        drain, gate, source, bulk = map(self.net, (drain, gate, source, bulk))
        kinds = [item["kind"] for item in self.items if item["kind"] in ("n", "p")]
        if kinds and kinds[-1] != kind:
            self.close()
            self.x += WELL_GAP
            self.bulk = None
            self.last_tap = None
        if kind == "p" and self.bulk is not None and bulk != self.bulk:
            self.close()
        if kind == "p":
            self.well_break(bulk)
        if self.last_tap is None or self.x - self.last_tap > TAP_REACH or kind == "p" and self.items[-1]["bulk"] != bulk:
            # latch-up rules want a tie within 20 um of every diffusion
            self.tap("n" if kind == "p" else "p", bulk)
        cell = self.sheet.pcell("nmosHV" if kind == "n" else "pmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
        active = self.sheet.boxes(cell, ACTIV)[-1]
        self.items.append({"kind": kind, "cell": cell, "x": self.x, "w": w, "width": active[2], "bulk": bulk,
                           "nets": (source, gate, drain), "joined": joined})
        self.x += active[2] + DEVICE_GAP

    def close(self):
        """Tie the end of a well or a row."""
        last = self.items[-1]
        if last["kind"] in ("n", "p"):
            self.tap("n" if last["kind"] == "p" else "p", last["bulk"])

    def chain(self, kind, w, l, top, gate, bottom, count, bulk):
        """Devices in series from bottom (left) to top (right), joined on Metal2 across any taps."""
        for index in range(count):
            self.mos(kind, w, l, top if index == count - 1 else None, gate,
                     bottom if index == 0 else None, bulk, joined=index > 0)

    def dummy(self, kind, w, l, net):
        self.mos(kind, w, l, net, net, net, net if kind == "p" else "vss")

    def tap(self, kind, net):
        """Substrate tie (p) or well tie (n) with one stub."""
        if kind == "n":
            self.well_break(net)
            cell = self.sheet.pcell("ntap1", {"w": "1u", "l": "1u"})
        else:
            cell = self.sheet.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
        active = self.sheet.boxes(cell, ACTIV)[-1]
        self.last_tap = self.x
        self.items.append({"kind": "tap" + kind, "cell": cell, "x": self.x, "w": active[3], "width": active[2],
                           "bulk": net, "nets": (net,)})
        self.x += active[2] + DEVICE_GAP

    def resistors(self, w, l, lines, dummy):
        """Horizontal rhigh bank, one (left, right) pair of nets a line from the top, and a dummy line
        above and below. None on a side joins the line to its neighbour there, which makes a series chain."""
        cell = self.sheet.pcell("rhigh", {"w": f"{w}u", "l": f"{l}u", "b": "0"})
        lines = [tuple(map(self.net, line)) for line in [(dummy, dummy), *lines, (dummy, dummy)]]
        escapes = sum(net is not None for line in lines[1:] for net in line[:1])
        self.x += 1.2 * escapes + 1.5
        self.items.append({"kind": "r", "cell": cell, "x": self.x, "w": len(lines) * RESISTOR_PITCH,
                           "width": l, "lines": lines})
        self.x += l + 1.2 * sum(line[1] is not None for line in lines[1:]) + 2.0

    def draw(self, base):
        sheet = self.sheet
        self.close()
        self.base = base
        top = base + max(item["w"] for item in self.items)
        contact = top + CONTACT_RISE
        first_track = contact + 0.16 + 0.7
        for index, lane in enumerate(self.tracks):
            for net in lane:
                self.track_y[net] = first_track + index * self.pitch
        self.end = first_track + len(self.tracks) * self.pitch

        previous = None
        for item in self.items:
            x = item["x"]
            if item["kind"] == "r":
                self.draw_resistors(item, base)
                continue
            sheet.place(item["cell"], x, base)
            if item["kind"].startswith("tap"):
                metal = sheet.boxes(item["cell"], METAL1)[0]
                self.stub(x + (metal[0] + metal[2]) / 2, base + metal[3], item["nets"][0])
                continue
            metal = sheet.boxes(item["cell"], METAL1)
            poly = sheet.boxes(item["cell"], POLY)[0]
            source, gate, drain = item["nets"]
            source_x = x + (metal[0][0] + metal[0][2]) / 2
            drain_x = x + (metal[-1][0] + metal[-1][2]) / 2
            if item["joined"]:
                joint = base + min(item["w"], previous["w"]) / 2
                sheet.via1(previous["drain_x"], joint)
                sheet.via1(source_x, joint)
                sheet.box(METAL2, previous["drain_x"] - 0.15, joint - 0.12, source_x + 0.15, joint + 0.12)
            else:
                self.stub(source_x, base + metal[0][3], source)
            if drain is not None:
                self.stub(drain_x, base + metal[-1][3], drain)
            item["drain_x"] = drain_x
            previous = item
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
            right = max(item["x"] + item["width"] for item in items) + 0.62
            sheet.box(NWELL, left, base - 0.62, right, max(base + item["w"] for item in items) + 0.62)

        # thick oxide over every device of the row, gate contacts included
        mos = [item for item in self.items if item["kind"] in ("n", "p")]
        if mos:
            left = min(item["x"] for item in mos) - 0.7
            right = max(item["x"] + item["width"] for item in mos) + 0.7
            sheet.box(THICK_OXIDE, left, base - 0.7, right, contact + 0.6)
        return self.end

    def draw_resistors(self, item, base):
        sheet = self.sheet
        cell, x, lines = item["cell"], item["x"], item["lines"]
        heads = sheet.boxes(cell, METAL1, rotation=3)
        left_head, right_head = heads[0], heads[-1]
        top_y = base + (len(lines) - 1) * RESISTOR_PITCH

        def head_y(line):
            return top_y - line * RESISTOR_PITCH + (left_head[1] + left_head[3]) / 2

        for line in range(len(lines)):
            sheet.place(cell, x, top_y - line * RESISTOR_PITCH, rotation=3)
        ends = (x + (left_head[0] + left_head[2]) / 2, x + (right_head[0] + right_head[2]) / 2)

        for side, direction in ((0, -1), (1, 1)):
            head = ends[side]
            offset = 0.0
            line = 0
            while line < len(lines):
                net = lines[line][side]
                if net is None:
                    # series joint with the next line
                    sheet.box(METAL1, head - 0.13, head_y(line + 1) - 0.2, head + 0.13, head_y(line) + 0.2)
                    line += 2
                    continue
                if line == 0:
                    self.stub(head, head_y(0) + 0.23, net)
                else:
                    # lower heads leave sideways, each further out, and rise outside the bank
                    offset += 1.2 * direction
                    sheet.box(METAL1, min(head, head + offset) - 0.13, head_y(line) - 0.2,
                              max(head, head + offset) + 0.13, head_y(line) + 0.2)
                    self.stub(head + offset, head_y(line), net)
                line += 1

    def stub(self, x, y, net):
        if net not in self.track_y:
            raise ValueError(f"net {net} has no track in its row")
        track = self.track_y[net]
        self.sheet.box(METAL1, x - 0.08, y, x + 0.08, track)
        near = [pin["x"] for pin in self.pins if pin["net"] == net and abs(pin["x"] - x) < 0.5]
        self.pins.append({"x": x, "net": net})
        if near:
            # vias closer than V1.b allows; bridge on Metal1 to the neighbour's via instead
            self.sheet.box(METAL1, min(x, near[0]) - 0.08, track - 0.145, max(x, near[0]) + 0.08, track + 0.145)
        else:
            self.sheet.via1(x, track)


def chopper_nmos(row):
    """Isolation devices, NMOS halves of the input gates, gp and gn alternating, then the output switches."""
    row.mos("n", 0.5, 10, "ri", "vdd", "in", "vss")
    row.mos("n", 0.5, 10, "rc", "vdd", "vcm", "vss")
    row.dummy("n", 0.5, 0.45, "vss")
    row.mos("n", 0.5, 0.45, "gp", "clkb", "ri", "vss")
    row.mos("n", 0.5, 0.45, "gn", "clk", "ri", "vss")
    row.mos("n", 0.5, 0.45, "gp", "clk", "rc", "vss")
    row.mos("n", 0.5, 0.45, "gn", "clkb", "rc", "vss")
    row.dummy("n", 0.5, 0.45, "vss")
    row.mos("n", 0.5, 0.45, "outa", "clkb", "oa", "vss")
    row.mos("n", 0.5, 0.45, "outb", "clk", "oa", "vss")
    row.mos("n", 0.5, 0.45, "outb", "clkb", "ob", "vss")
    row.mos("n", 0.5, 0.45, "outa", "clk", "ob", "vss")
    row.dummy("n", 0.5, 0.45, "vss")


def chopper_pmos(row):
    row.dummy("p", 0.5, 0.4, "vdd")
    row.mos("p", 0.5, 0.4, "gp", "clk", "ri", "vdd")
    row.mos("p", 0.5, 0.4, "gn", "clkb", "ri", "vdd")
    row.mos("p", 0.5, 0.4, "gp", "clkb", "rc", "vdd")
    row.mos("p", 0.5, 0.4, "gn", "clk", "rc", "vdd")
    row.dummy("p", 0.5, 0.4, "vdd")


def transconductor(sheet, net, gap):
    """Chopped, degenerated PMOS transconductor: rows from the resistor bank up to the tails."""
    bank = sheet.row(net, "vss s1 s2", gap)
    degeneration = [("s1" if segment == 1 else "s2" if segment == 12 else None, None) for segment in range(1, 13)]
    bank.resistors(0.5, 100, degeneration, "vss")

    # output mirrors, one string of two units each: the reference string's units on both sides of
    # the copy string (x y y x), then the cascodes and the chopper
    mirrors = sheet.row(net, "vss d1 d2 x1 y1 x2 y2 n1_m/n2_m")
    mirrors.dummy("n", 2, 10, "vss")
    for side in ("1", "2"):
        mirrors.mos("n", 2, 10, "n" + side + "_m", "d" + side, "vss", "vss")
        mirrors.chain("n", 2, 10, "y" + side, "d" + side, "vss", 2, "vss")
        mirrors.mos("n", 2, 10, "x" + side, "d" + side, "n" + side + "_m", "vss")
    mirrors.dummy("n", 2, 10, "vss")

    cascodes = sheet.row(net, "in ri gp rc gn vcm vdd vss vcas x1 y1 x2 y2 d1 d2 oa ob outa outb clk clkb")
    cascodes.chain("n", 0.5, 10, "vcas", "vcas", "vss", 4, "vss")
    cascodes.mos("n", 8, 1, "d1", "vcas", "x1", "vss")
    cascodes.mos("n", 8, 1, "ob", "vcas", "y1", "vss")
    cascodes.mos("n", 8, 1, "oa", "vcas", "y2", "vss")
    cascodes.mos("n", 8, 1, "d2", "vcas", "x2", "vss")
    chopper_nmos(cascodes)

    # input pair in its two source wells, A B B A, between the PMOS cascodes; the halves that meet
    # at one output (1a with 2b, 2a with 1b) sit side by side
    pair = sheet.row(net, "ri gp rc gn s1 s2 p1a p1b p2a p2b oa ob d1 d2 vcas vdd clk clkb")
    pair.mos("p", 5, 1, "oa", "vcas", "p1a", "p1a")
    pair.mos("p", 5, 1, "d1", "vcas", "p1b", "p1b")
    pair.dummy("p", 10, 2, "s1")
    for drain, gate, source in (("p1a", "gp", "s1"), ("p2b", "gn", "s2"), ("p2a", "gn", "s2"), ("p1b", "gp", "s1")):
        pair.mos("p", 10, 2, drain, gate, source, source)
    pair.dummy("p", 10, 2, "s1")
    pair.mos("p", 5, 1, "ob", "vcas", "p2a", "p2a")
    pair.mos("p", 5, 1, "d2", "vcas", "p2b", "p2b")
    chopper_pmos(pair)

    # tails, 8 units a side interleaved over two rows about the bias diode and the cascode bias unit
    for pattern in ("ABABCBABA", "BABAEABAB"):
        tails = sheet.row(net, "vdd ib s1 s2" + (" vcas" if "E" in pattern else ""))
        tails.dummy("p", 4, 10, "vdd")
        for unit in pattern:
            drain = {"A": "s1", "B": "s2", "C": "ib", "E": "vcas"}[unit]
            tails.mos("p", 4, 10, drain, "ib", "vdd", "vdd")
        tails.dummy("p", 4, 10, "vdd")


def comparator(sheet, net, gap):
    """Preamplifier, decision circuit, output buffer and level shift."""
    # preamplifier sinks, A B over B A with the drains in the middle, then the lift, diodes and floor clamps
    sinks = sheet.row(net, "pa vss pb pl", gap)
    sinks.dummy("n", 4, 10, "vss")
    sinks.chain("n", 4, 10, "pa", "pl", "vss", 2, "vss")
    sinks.chain("n", 4, 10, "vss", "pl", "pb", 2, "vss")
    sinks.dummy("n", 4, 10, "vss")
    sinks.chain("n", 4, 10, "pl", "pl", "vss", 4, "vss")

    loads = sheet.row(net, "pa vss pb pl tail1")
    loads.dummy("n", 4, 10, "vss")
    loads.chain("n", 4, 10, "pb", "pl", "vss", 2, "vss")
    loads.chain("n", 4, 10, "vss", "pl", "pa", 2, "vss")
    loads.dummy("n", 4, 10, "vss")
    loads.mos("n", 2, 5, "pa", "pa", "pl", "vss")
    loads.mos("n", 0.5, 1, "tail1", "pb", "pa", "vss")
    loads.mos("n", 0.5, 1, "tail1", "pa", "pb", "vss")
    loads.mos("n", 2, 5, "pb", "pb", "pl", "vss")

    # preamplifier pair, A B over B A in its own well, then the gm pair in its own
    for index, pattern in enumerate(("AB", "BA")):
        pair = sheet.row(net, "pa tail1 pb in vcm" + (" dx tail2 dy" if index else ""))
        pair.dummy("p", 8, 10, "tail1")
        for side in pattern:
            pair.mos("p", 8, 10, *(("pa", "in") if side == "A" else ("pb", "vcm")), "tail1", "tail1")
        pair.dummy("p", 8, 10, "tail1")
    pair.dummy("p", 2, 2, "tail2")
    pair.mos("p", 2, 2, "dx", "pa", "tail2", "tail2")
    pair.mos("p", 2, 2, "dy", "pb", "tail2", "tail2")
    pair.dummy("p", 2, 2, "tail2")

    # decision lift and clamp replicas, then the quad about its centre (diodes outside) between its clamps
    decision = sheet.row(net, "tail2 dx vss dy qs/zr rc/zs cg/q zb zo zn shift zm zp vdd")
    decision.mos("n", 1, 2, "qs", "qs", "vss", "vss")
    decision.mos("n", 0.5, 1, "cg", "cg", "rc", "vss")
    decision.mos("n", 0.7, 2.8, "rc", "rc", "qs", "vss")
    decision.mos("n", 0.5, 1, "tail2", "cg", "dx", "vss")
    decision.dummy("n", 0.7, 2.8, "vss")
    decision.mos("n", 0.7, 2.8, "dx", "dx", "qs", "vss")
    decision.mos("n", 0.7, 2.8, "dy", "dx", "qs", "vss")
    decision.mos("n", 0.7, 2.8, "dx", "dy", "qs", "vss")
    decision.mos("n", 0.7, 2.8, "dy", "dy", "qs", "vss")
    decision.dummy("n", 0.7, 2.8, "vss")
    decision.mos("n", 0.5, 1, "tail2", "cg", "dy", "vss")

    # buffer input pairs, then the level shift folded back towards the NMOS half
    decision.dummy("n", 0.5, 0.5, "vss")
    decision.mos("n", 0.5, 0.5, "zb", "dx", "zn", "vss")
    decision.mos("n", 0.5, 0.5, "zo", "dy", "zn", "vss")
    decision.dummy("n", 0.5, 0.5, "vss")
    decision.dummy("p", 0.5, 0.5, "vdd")
    decision.mos("p", 0.5, 0.5, "zo", "dy", "zp", "vdd")
    decision.mos("p", 0.5, 0.5, "zb", "dx", "zp", "vdd")
    decision.dummy("p", 0.5, 0.5, "vdd")
    decision.mos("p", 0.5, 0.5, "zm", "zm", "vdd", "vdd")
    decision.mos("p", 0.5, 0.5, "zr", "zm", "vdd", "vdd")
    decision.mos("p", 0.5, 0.5, "zs", "zr", "vdd", "vdd")
    decision.mos("p", 0.5, 0.5, "q", "zs", "vdd", "vdd")
    decision.mos("n", 0.5, 0.5, "q", "zs", "vss", "vss")
    decision.mos("n", 0.5, 0.5, "zr", "zb", "shift", "vss")
    decision.mos("n", 0.5, 0.5, "zr", "zb", "shift", "vss")
    decision.mos("n", 0.5, 0.5, "zm", "zo", "shift", "vss")

    # buffer's NMOS tail, level shift tails and their diode
    # The 0.3 um tail units are joined through tracks, since a joint at the device leaves
    # too little Metal1 (M1.d) on so narrow a contact.
    tails = sheet.row(net, "vss zb zn fb shift zs n1/n3 n2")
    for top, bottom in (("n1", "vss"), ("n2", "n1"), ("n3", "n2"), ("zn", "n3")):
        tails.mos("n", 0.3, 10, top, "zb", bottom, "vss")
    tails.dummy("n", 0.5, 10, "vss")
    for drain in ("shift", "zs", "shift", "zs", "fb", "zs", "shift", "zs", "shift"):
        tails.mos("n", 0.5, 10, drain, "fb", "vss", "vss")
    tails.dummy("n", 0.5, 10, "vss")

    # current sources from the 20 nA diode, the clamp reference and the buffer's PMOS tail
    sources = sheet.row(net, "vdd ib tail1 tail2 fb cg zb zp p1/p3 p2")
    sources.dummy("p", 1, 10, "vdd")
    for drain in ("tail1", "tail1", "tail2", "tail1", "ib", "tail1", "tail2", "tail1", "tail2", "fb"):
        sources.mos("p", 1, 10, drain, "ib", "vdd", "vdd")
    sources.dummy("p", 1, 10, "vdd")
    sources.chain("p", 1, 10, "cg", "ib", "vdd", 4, "vdd")
    for top, bottom in (("p1", "vdd"), ("p2", "p1"), ("p3", "p2"), ("zp", "p3")):
        sources.mos("p", 0.3, 10, top, "zb", bottom, "vdd")


def rectifier(sheet, net, gap):
    """Pass switches with their drive, the swapped standing sinks, the flip mirror and the replica."""
    # the two sinks' units about the replica string (a b r r b a), then their swap switches
    nmos = sheet.row(net, "vss rep vg f fd q qb outa outb iout sa sb c cb sa_m sb_m", gap)
    nmos.mos("n", 2, 1, "vg", "vg", "rep", "vss")
    nmos.mos("n", 2, 10, "sa_m", "rep", "vss", "vss")
    nmos.mos("n", 2, 10, "sb", "rep", "sb_m", "vss")
    nmos.chain("n", 2, 10, "rep", "rep", "vss", 2, "vss")
    nmos.mos("n", 2, 10, "sb_m", "rep", "vss", "vss")
    nmos.mos("n", 2, 10, "sa", "rep", "sa_m", "vss")
    nmos.mos("n", 2, 1, "fd", "vg", "f", "vss")
    nmos.mos("n", 0.5, 0.45, "f", "c", "sa", "vss")
    nmos.mos("n", 0.5, 0.45, "iout", "cb", "sa", "vss")
    nmos.mos("n", 0.5, 0.45, "f", "cb", "sb", "vss")
    nmos.mos("n", 0.5, 0.45, "iout", "c", "sb", "vss")
    nmos.mos("n", 0.5, 0.45, "qb", "q", "vss", "vss")
    nmos.mos("n", 0.5, 0.45, "outb", "q", "iout", "vss")
    nmos.mos("n", 0.5, 0.45, "outa", "q", "f", "vss")
    nmos.mos("n", 0.5, 0.45, "outa", "qb", "iout", "vss")
    nmos.mos("n", 0.5, 0.45, "outb", "qb", "f", "vss")

    # bias diode about the replica source (ib vg ib), then the flip strings, in out out in, between dummies
    pmos = sheet.row(net, "vdd ib vg fd iout q qb in_m out_m fo vcm")
    for drain in ("ib", "vg", "ib"):
        pmos.mos("p", 5, 10, drain, "ib", "vdd", "vdd")
    pmos.dummy("p", 8, 10, "vdd")
    pmos.mos("p", 8, 10, "in_m", "fd", "vdd", "vdd")
    pmos.mos("p", 8, 10, "out_m", "fd", "vdd", "vdd")
    pmos.mos("p", 8, 10, "fo", "fd", "out_m", "vdd")
    pmos.mos("p", 8, 10, "fd", "fd", "in_m", "vdd")
    pmos.dummy("p", 8, 10, "vdd")
    pmos.mos("p", 4, 1, "iout", "vcm", "fo", "vdd")
    pmos.mos("p", 0.5, 0.4, "qb", "q", "vdd", "vdd")


def local(prefix, ports):
    """Block nets: ports by the name given, every other net under the block's prefix."""
    return lambda name: None if name is None else ports.get(name, f"{prefix}_{name}")


def build(name, blocks, ports, probes=()):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    sheet = Sheet(layout, name)
    for block, prefix, block_ports, ring in blocks:
        first = len(sheet.rows)
        block(sheet, local(prefix, block_ports), BLOCK_GAP if first else ROW_GAP + RING_MARGIN)
        if ring:
            sheet.ring(first, len(sheet.rows) - 1, "vss")
    sheet.finish({net: net for net in ports}, probes)
    os.makedirs(OUT, exist_ok=True)
    layout.write(os.path.join(OUT, f"{name}.gds"))


SUPPLIES = {"vdd": "vdd", "vss": "vss"}

build("rectifier",
      [(rectifier, "rec", {**SUPPLIES, **{port: port for port in ("outa", "outb", "q", "c", "cb", "ib", "vcm", "iout")}},
        False)],
      ["vdd", "vss", "outa", "outb", "q", "c", "cb", "ib", "vcm", "iout"])

# The rectifier sits between the transconductor and the comparator, so the chop clock's trunks
# never cross the comparator. Across it they coupled into zb, zs and shift, and the kicks at every
# clock edge nearly doubled the time points of the unit's extracted benches.
build("channel",
      [(transconductor, "gm", {**SUPPLIES, "ib": "ib_gm", "outa": "outa", "outb": "outb", "clk": "clk",
                               "clkb": "clkb", "in": "in", "vcm": "vcm"}, True),
       (rectifier, "rec", {**SUPPLIES, "ib": "ib_rec", "iout": "iout", "outa": "outa", "outb": "outb", "q": "q",
                          "c": "clk", "cb": "clkb", "vcm": "vcm"}, False),
       (comparator, "cmp", {**SUPPLIES, "ib": "ib_cmp", "in": "in", "vcm": "vcm", "q": "q"}, True)],
      ["vdd", "vss", "in", "vcm", "clk", "clkb", "ib_gm", "ib_cmp", "ib_rec", "iout", "q"],
      [("rec_f", "xrec_f")])
