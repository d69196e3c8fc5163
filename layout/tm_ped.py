# tm_ped layout

import os
import re
import sys

import klayout.db as db

SCHEMATIC = "cells/tm_ped.spice"
GDS = os.environ.get("TM_PED_GDS", "build/gds/tm_ped.gds")

# Groups are placed left to right. NMOS, ptap and rsil items go into the lower row and PMOS and
# ntap items into the upper row. "NAME high" puts an rsil into the upper row. "A B PATTERN"
# interleaves single fingers of A and B, with D for a dummy and T for a tie.
GROUPS = [
    ("sense", ["ptap", "XSA1", "XSA2", "XSA5", "XSA7", "XSA8", "ptap",
               "ntap", "XSA3", "XSA4", "XSA6", "XSA9"]),
    ("drive", ["ptap", "XDA1", "XDA2", "XDA5", "XDA7", "XDA8", "ptap",
               "ntap", "XDA3", "XDA4", "XDA6", "XDA9"]),
    ("complement", ["ptap", "XIS1", "XID1", "XHR1", "XHR2", "ntap", "XIS2", "XID2"]),
    ("xnor", ["XX1", "XX2", "XX3", "XX4", "XXB1", "XXB3",
              "XX5", "XX6", "XX7", "XX8", "XXB2", "XXB4"]),
    ("buffers", ["ptap", "XOB1", "XOB3", "XOB5", "XOB7",
                 "ntap", "XOB2", "XOB4", "XOB6", "XOB8"]),
    ("timers", ["ptap", "XHI1", "XHI3", "XST1",
                "ntap", "XHC1", "XHC2", "ntap", "XHI2", "XHI4", "XST2"]),
    ("filter_resistors", ["ptap", "XRF1 high", "XRF2 high", "XRP1 high", "XRP2 high", "XRP3 high",
                          "XRP4 high", "XRP5 high", "XRG1 high", "XRG2 high", "XRSUM high"]),
    ("freeze", ["ptap", "XNA1", "XNA2", "XNA3", "XNA4", "XNI1", "XFZ2", "XFZ4", "ptap", "XFZ1",
                "ntap", "XNA5", "XNA6", "XNA7", "XNA8", "XNI2", "XFZ6"]),
    ("bias", ["ptap", "XOA1", "ptap", "XOA3",
              "ntap", "XOA2", "XOA4"]),
    ("clamp_high", ["ptap", "XCH1", "XCH2", "XCH6", "XCH8", "XCH5", "ptap", "XCH9",
                    "ntap", "XCH3", "XCH4", "XCH7"]),
    ("clamp_low", ["ptap", "XCL1", "XCL2", "XCL6", "XCL8", "XCL5", "ptap",
                   "ntap", "XCL3", "XCL4", "XCL7"]),
    ("reset", ["ptap", "XRS1", "XRS3", "ntap", "XRS2", "XRS4"]),
    ("ota", ["ptap", "XOI1 XOI2 DTABTBATABTBATD", "XOI8 XOI9 DTATBTD", "XOI3", "ptap",
             "ntap", "XOI4 XOI5 DTABTBATD", "XOI6 XOI7 DABD", "ntap"]),
    ("proportional", ["ptap", "XPI1 XPI2 DABBAD", "ptap", "XPT1 XPT2 DABD", "ptap",
                      "ntap", "XPI3 XPI4 DABD"]),
    ("follower", ["ptap", "XBU1 XBU2 DABBAABBAD", "ptap", "XBU5", "XRBF",
                  "ntap", "XBU3 XBU4 DABBAABBAD", "ntap"]),
]

# Capacitors sit left to right in a tier over the channel and the upper row, each no further left
# than its group. One taller than CAP_HEIGHT is split into equal units, since MIM.g caps one MIM.
# XDC, the drive slicer's delay load, opens the tier after the buffers, so none lies over a slicer.
CAPS = [("XDC", "timers"), ("XHK1", "timers"), ("XHK2", "timers"), ("XCF1", "timers"),
        ("XCF2", "timers"), ("XCP1", "timers"), ("XCP2", "timers"), ("XCP3", "timers"),
        ("XCP4", "timers"), ("XCS", "timers"), ("XCI", "ota")]

# slicer nets on equal tracks
MATCHED = [("SENSE_P", "DRIVE_P"), ("SENSE_N", "DRIVE_N"), ("sa1", "da1"), ("sa2", "da2"),
           ("sat", "dat"), ("sa3", "da3")]

# The shorter track of each pair is lengthened to the longer one, for equal slicer loads.
BALANCED = [("s", "d"), ("sn", "dn")]

# pitches and sizes in nm
GAP = 1000
PIN_PITCH = 510
TRACK_PITCH = 600
TRACK_W = 280
TRACK_GAP = 1200
STUB_W = 200
VIA = 190
PAD = 290
RSIL_LEG = {"low": 18000, "high": 50000}
CAP_HEIGHT = 56000
MIM_GAP = 1200
CAP_GAP = 3000
DROP_CLEAR = 700
RSIL_SPACE = 700
ROW_GAP = 1500

L_POLY, L_CONT = (5, 0), (6, 0)
L_M1, L_V1, L_M2, L_V2, L_M3, L_V3, L_M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
L_V4, L_M5, L_TV1, L_TM1 = (66, 0), (67, 0), (125, 0), (126, 0)
L_NWELL = (31, 0)
L_M3_PIN, L_M3_TEXT = (30, 2), (30, 25)


def fail(message):
    print(f"tm_ped.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def grid(value):
    return 5 * round(value / 5)


def um(text):
    return int(round(float(text) * 1000))


def parse_value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    number = float(match.group(1))
    suffix = match.group(2)[:1].lower()
    return number * scale.get(suffix, 1.0)


def read_schematic(path):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, devices = [], {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].upper().startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            name = words[0]
            if name in devices:
                name = f"{name}.2"
                print(f"tm_ped.py: {words[0]} appears twice in {path}, the second one is {name} here")
            devices[name] = {"model": nodes[-1], "nets": nodes[:-1], "params": params}
    return ports, devices


# layout and kit library
ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
if db.Library.library_by_name("SG13_dev") is None:
    fail("SG13_dev not loaded, set KLAYOUT_PATH to the kit's klayout folder")
layers = {}


def layer(spec):
    if spec not in layers:
        layers[spec] = ly.layer(*spec)
    return layers[spec]


def box(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, spec, x, y, size):
    half = size // 2
    box(cell, spec, x - half, y - half, x + size - half, y + size - half)


def via_stack(cell, x, y, top):
    """Via1 up to Via(top-1) at one point, with pads big enough for the area rules."""
    box(cell, L_M1, x - PAD // 2, y - 165, x + PAD // 2, y + 165)
    square(cell, L_V1, x, y, VIA)
    if top == "M2":
        return
    box(cell, L_M2, x - PAD // 2, y - 260, x + PAD // 2, y + 260)
    square(cell, L_V2, x, y, VIA)
    box(cell, L_M3, x - PAD // 2, y - 260, x + PAD // 2, y + 260)
    square(cell, L_V3, x, y, VIA)


units = {}


def pcell(name, params):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(f"PCell {name} {params} failed")
    return cell


def mos_unit(model, w, l, ng, top):
    """A MOS PCell with a gate bar and a via on every strip; pins face up."""
    key = (model, w, l, ng, top)
    if key in units:
        return units[key]
    kind = "nmos" if "nmos" in model else "pmos"
    device = pcell(kind, {"model": model, "w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "ng": str(ng)})
    cell = ly.create_cell(f"{kind}_{w}_{l}_{ng}")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    finger = w // ng

    # take the strips, alternately source and drain
    strips = sorted({(s.bbox().left, s.bbox().right) for s in device.shapes(layer(L_M1)).each()
                     if s.is_box() and s.bbox().height() == finger})
    pins = []
    for index, (left, right) in enumerate(strips):
        x = grid((left + right) / 2)
        y = finger - 150 if finger >= 300 else finger // 2
        via_stack(cell, x, y, top)
        pins.append(("s" if index % 2 == 0 else "d", x, y))

    # join the gates above the active, contact beyond the last strip
    fingers = sorted({(s.bbox().left, s.bbox().right) for s in device.shapes(layer(L_POLY)).each()
                      if s.is_box() and s.bbox().height() > finger})
    bar = finger + 250
    gate_x = grid((strips[-1][0] + strips[-1][1]) / 2) + PIN_PITCH
    for left, right in fingers:
        box(cell, L_POLY, left, finger, right, bar + 300)
    box(cell, L_POLY, fingers[0][0], bar, gate_x + 150, bar + 300)
    square(cell, L_CONT, gate_x, bar + 150, 160)
    via_stack(cell, gate_x, bar + 150, top)
    pins.append(("g", gate_x, bar + 150))
    units[key] = (cell, pins)
    return units[key]


def rsil_unit(w, l, row):
    """A serpentine rsil from the PCell's series segments, both ends facing the channel."""
    key = ("rsil", w, l, row)
    if key in units:
        return units[key]
    segments = max(2, 2 * round(l / RSIL_LEG[row] / 2))
    leg = 10 * round(l / segments / 10)
    pitch = w + RSIL_SPACE
    device = pcell("rsil", {"w": f"{w / 1000:g}u", "l": f"{leg / 1000:g}u", "NumberOfSegments": segments,
                            "SegmentConnection": "Serial", "SegmentSpacing": f"{pitch / 1000:g}u"})
    cell = ly.create_cell(f"rsil_{w}_{l}_{row}")

    # With an even count both free ends are at the PCell's bottom, so the lower row flips it.
    flip = row == "low"
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.M0, 0, 0) if flip else db.Trans()))
    y = 200 if flip else -200
    pins = []
    for index, x in ((0, w // 2), (1, (segments - 1) * pitch + w // 2)):
        via_stack(cell, x, y, "M2" if flip else "M4")
        pins.append((f"p{index + 1}", x, y))
    units[key] = (cell, pins)
    return units[key]


def cmim_shape(w, l):
    """Unit count, unit width and height of a MIM split to stay under CAP_HEIGHT."""
    height = min(l, CAP_HEIGHT)
    count = -(-(w * l) // (height * height))
    return count, 10 * round(w * l / count / height / 10), height


def cmim_unit(name, w, l, drops):
    """A MIM, as units side by side, with both plates dropped to Metal4 under its lower edge."""
    count, unit, height = cmim_shape(w, l)
    device = pcell("cmim", {"w": f"{unit / 1000:g}u", "l": f"{height / 1000:g}u"})
    cell = ly.create_cell(f"cmim_{name}")
    for index in range(count):
        x = index * (unit + MIM_GAP)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, 0)))

    # Cover all units with one TopMetal1 plate, since bridges between them leave TM1.b notches.
    box(cell, L_TM1, 300, 300, count * unit + (count - 1) * MIM_GAP - 300, height - 300)

    # drop the bottom plate from the Metal5 margin
    bottom_x, top_x = drops
    bottom_y = -300
    square(cell, L_V4, bottom_x, bottom_y, VIA)
    box(cell, L_M4, bottom_x - PAD // 2, bottom_y - 250, bottom_x + PAD // 2, bottom_y + 250)

    # drop the top plate through a strap to a Metal5 pad below the plate
    top_y = -1610
    box(cell, L_TM1, top_x - 820, 1000, top_x + 820, -2300)
    square(cell, L_M5, top_x, top_y, 820)
    square(cell, L_TV1, top_x, top_y, 420)
    square(cell, L_V4, top_x, top_y, VIA)
    box(cell, L_M4, top_x - PAD // 2, top_y - 250, top_x + PAD // 2, top_y + 250)
    return cell, [("bot", bottom_x, bottom_y), ("top", top_x, top_y)]


def tap_unit(kind, top):
    key = (kind, top)
    if key in units:
        return units[key]
    device = pcell(kind, {"w": "1u", "l": "1u"})
    cell = ly.create_cell(f"{kind}_unit")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    via_stack(cell, 500, 500, top)
    units[key] = (cell, [("tap", 500, 500)])
    return units[key]


def mos_size(device):
    params = device["params"]
    return um(parse_value(params["w"]) * 1e6), um(parse_value(params["l"]) * 1e6), int(params.get("ng", "1"))


def expand(entry, devices):
    """Turns one table entry into items: (cell, pins, row, flip, terminal map, name)."""
    words = entry.split()
    if words[0] == "ptap":
        cell, pins = tap_unit("ptap1", "M2")
        return [(cell, pins, "low", False, {"tap": "VSS"}, "ptap")]
    if words[0] == "ntap":
        cell, pins = tap_unit("ntap1", "M4")
        return [(cell, pins, "high", False, {"tap": "VDD"}, "ntap")]
    missing = [word for word in words[:2 if len(words) == 3 else 1] if word not in devices]
    if missing:
        print(f"tm_ped.py: {' '.join(missing)} not in {SCHEMATIC}, skipped")
        return []
    device = devices[words[0]]
    model, nets = device["model"], device["nets"]
    if model == "rsil":
        if nets[2] != "VSS":
            fail(f"{words[0]} body on {nets[2]}")
        w, l, _ = mos_size(device)
        row = words[1] if len(words) > 1 else "low"
        cell, pins = rsil_unit(w, l, row)
        return [(cell, pins, row, False, {"p1": nets[0], "p2": nets[1]}, words[0])]
    if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fail(f"no layout for {words[0]} ({model})")
    high = model == "sg13_lv_pmos"
    rail = "VDD" if high else "VSS"
    row, top = ("high", "M4") if high else ("low", "M2")
    if len(words) == 1:
        if nets[3] != rail:
            fail(f"{words[0]} body on {nets[3]}")
        cell, pins = mos_unit(model, *mos_size(device), top)
        return [(cell, pins, row, high, {"d": nets[0], "g": nets[1], "s": nets[2]}, words[0])]

    # split an interleaved pair into fingers of w / count, dummies on the rail
    first, second, pattern = words
    items = []
    for letter in pattern:
        if letter == "T":
            items += expand("ntap" if high else "ptap", devices)
            continue
        name = {"A": first, "B": second, "D": first}[letter]
        w, l, ng = mos_size(devices[name])
        count = pattern.count("A" if name == first else "B")
        if ng not in (1, count):
            fail(f"{name} has {ng} fingers, the pattern {pattern} has {count}")
        cell, pins = mos_unit(model, w // count, l, 1, top)
        nets = devices[name]["nets"]
        terminals = {"d": rail, "g": rail, "s": rail} if letter == "D" else {"d": nets[0], "g": nets[1], "s": nets[2]}
        items.append((cell, pins, row, high, terminals, "dummy" if letter == "D" else name))
    return items


def clear_x(start, stop, taken, allowed=lambda x: True):
    """First x from start on, on the 5 nm grid, at least DROP_CLEAR from every x in taken."""
    x = grid(start)
    while x < stop:
        if allowed(x) and all(abs(x - other) >= DROP_CLEAR for other in taken):
            return x
        x += 50
    fail("no free drop column under a capacitor")


def main():
    ports, devices = read_schematic(SCHEMATIC)
    top = ly.create_cell("tm_ped")
    print(f"tm_ped.py: {len(devices)} devices in {SCHEMATIC}")

    # place both rows of each group from a common left edge
    placed = []
    x_group = 0
    group_x = {}
    for group, entries in GROUPS:
        group_x[group] = x_group
        x_row = {"low": x_group, "high": x_group}
        for entry in entries:
            for cell, pins, row, flip, terminals, name in expand(entry, devices):
                trans = db.Trans(db.Trans.M0, 0, 0) if flip else db.Trans()
                bbox = cell.bbox().transformed(trans)
                x = grid(x_row[row] + (GAP if x_row[row] > x_group else 0) - bbox.left)
                placed.append({"name": name, "group": group, "cell": cell, "pins": pins, "row": row,
                               "trans": trans, "bbox": bbox, "x": x, "terminals": terminals})
                x_row[row] = x + bbox.right
        print(f"tm_ped.py: {group} from x = {x_group / 1000:.1f} um")
        x_group = grid(max(x_row.values()) + 2 * GAP)
    print(f"tm_ped.py: {len(placed)} items placed in {len(GROUPS)} groups")

    # collect the pins, lower row from y = 0
    low_top = max(item["bbox"].height() for item in placed if item["row"] == "low")
    pins = []
    for item in placed:
        for terminal, px, py in item["pins"]:
            point = item["trans"] * db.Point(px, py)
            pins.append({"net": item["terminals"][terminal], "x": item["x"] + point.x,
                         "y": point.y - grid(item["bbox"].bottom), "row": item["row"]})

    # place the capacitors and drop their plates between the upper row's Metal4 stubs
    taken = [pin["x"] for pin in pins if pin["row"] == "high"]
    caps = []
    x_cap = 0
    for name, group in CAPS:
        x_cap = max(x_cap, group_x[group])
        if name not in devices:
            print(f"tm_ped.py: {name} not in {SCHEMATIC}, skipped")
            continue
        device = devices[name]
        w, l, _ = mos_size(device)
        count, unit, _ = cmim_shape(w, l)
        width = count * unit + (count - 1) * MIM_GAP

        # keep the top plate strap on a unit
        def on_unit(x):
            offset = (x - x_cap) % (unit + MIM_GAP)
            return 1120 <= offset <= unit - 1120

        bottom_x = clear_x(x_cap + 1000, x_cap + width, taken)
        top_x = clear_x(bottom_x + 1300, x_cap + width, taken + [bottom_x], on_unit)
        cell, cap_pins = cmim_unit(name, w, l, (bottom_x - x_cap, top_x - x_cap))
        terminals = {"top": device["nets"][0], "bot": device["nets"][1]}
        for terminal, px, py in cap_pins:
            taken.append(x_cap + px)
            pins.append({"net": terminals[terminal], "x": x_cap + px, "y": py, "row": "cap"})
        caps.append((cell, x_cap))
        x_cap = grid(x_cap + width + CAP_GAP)

    # assign tracks, matched pairs first, then left edge
    spans = {}
    for pin in pins:
        left, right = spans.get(pin["net"], (pin["x"], pin["x"]))
        spans[pin["net"]] = (min(left, pin["x"]), max(right, pin["x"]))
    for first, second in BALANCED:
        if first in spans and second in spans:
            length = max(spans[net][1] - spans[net][0] for net in (first, second))
            for net in (first, second):
                spans[net] = (spans[net][1] - length, spans[net][1])
    tracks = []

    def free(index, span):
        while len(tracks) <= index:
            tracks.append([])
        return all(span[1] + TRACK_GAP < used[0] or used[1] + TRACK_GAP < span[0] for used in tracks[index])

    assigned = {}
    for first, second in MATCHED:
        if first not in spans or second not in spans:
            continue
        if not (spans[first][1] + TRACK_GAP < spans[second][0] or spans[second][1] + TRACK_GAP < spans[first][0]):
            fail(f"{first} and {second} overlap and cannot share a track")
        index = 0
        while not (free(index, spans[first]) and free(index, spans[second])):
            index += 1
        for net in (first, second):
            tracks[index].append(spans[net])
            assigned[net] = index
    for net in sorted(spans, key=lambda name: spans[name][0]):
        if net in assigned:
            continue
        index = 0
        while not free(index, spans[net]):
            index += 1
        tracks[index].append(spans[net])
        assigned[net] = index
    channel = grid(low_top + ROW_GAP)
    high_base = channel + len(tracks) * TRACK_PITCH + ROW_GAP
    print(f"tm_ped.py: {len(spans)} nets on {len(tracks)} tracks")

    # insert the instances
    cap_base = channel + 2300
    for cell, x in caps:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, cap_base)))
    for item in placed:
        base = 0 if item["row"] == "low" else high_base
        trans = db.Trans(item["x"], base - grid(item["bbox"].bottom)) * item["trans"]
        top.insert(db.CellInstArray(item["cell"].cell_index(), trans))

    # draw one NWell over each run of PMOS and ntap items
    runs, run = [], []
    for item in [item for item in placed if item["row"] == "high"]:
        if item["name"] in ("ntap", "dummy") or devices[item["name"]]["model"] == "sg13_lv_pmos":
            run.append(item)
        elif run:
            runs.append(run)
            run = []
    if run:
        runs.append(run)
    for run in runs:
        left = min(item["x"] + item["bbox"].left for item in run) - 310
        right = max(item["x"] + item["bbox"].right for item in run) + 310
        height = max(item["bbox"].height() for item in run)
        box(top, L_NWELL, left, high_base - 310, right, high_base + height + 310)

    # draw stubs and tracks
    for pin in pins:
        track_y = channel + assigned[pin["net"]] * TRACK_PITCH + TRACK_PITCH // 2
        x = pin["x"]
        if pin["row"] == "low":
            y = pin["y"]
            box(top, L_M2, x - STUB_W // 2, y - 145, x + STUB_W // 2, track_y + 145)
            square(top, L_V2, x, track_y, VIA)
        elif pin["row"] == "cap":
            y = cap_base + pin["y"]
            box(top, L_M4, x - STUB_W // 2, min(y, track_y) - 145, x + STUB_W // 2, max(y, track_y) + 145)
            square(top, L_V3, x, track_y, VIA)
        else:
            y = high_base + pin["y"]
            box(top, L_M4, x - STUB_W // 2, track_y - 145, x + STUB_W // 2, y + 145)
            square(top, L_V3, x, track_y, VIA)
    for net, (left, right) in spans.items():
        track_y = channel + assigned[net] * TRACK_PITCH + TRACK_PITCH // 2
        left, right = min(left, right - 300), max(right, left + 300)
        box(top, L_M3, left - 250, track_y - TRACK_W // 2, right + 250, track_y + TRACK_W // 2)

    # label the ports on their tracks
    for net in ports:
        if net not in spans:
            print(f"tm_ped.py: port {net} has no drawn pin yet")
            continue
        left, _ = spans[net]
        track_y = channel + assigned[net] * TRACK_PITCH + TRACK_PITCH // 2
        box(top, L_M3_PIN, left - 250, track_y - TRACK_W // 2, left + 250, track_y + TRACK_W // 2)
        top.shapes(layer(L_M3_TEXT)).insert(db.Text(net, db.Trans(left, track_y)))

    drawn = {item["name"] for item in placed} | {name for name, _ in CAPS}
    missing = sorted(name for name in devices if name not in drawn and devices[name]["model"] != "cparasitic")
    if missing:
        print(f"tm_ped.py: not drawn yet: {' '.join(missing)}")
    bbox = top.bbox()
    print(f"tm_ped.py: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    ly.write(GDS)
    print(f"tm_ped.py: wrote {GDS}")


main()
