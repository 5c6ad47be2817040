import csv
import sys
from pathlib import Path

# EXTRACTION FIGURES (typical, Magic's sg13g2 tech)
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
PH_PER_UM = 0.5  # top metal strip over the substrate, a few um wide


# TRACK ARITHMETIC

def strip_ohm(layer, length_um, width_um):
    if layer not in SHEET_OHM:
        raise ValueError(f"unknown metal layer {layer!r}")
    if not (length_um >= 0 and width_um > 0):
        raise ValueError(f"bad strip {length_um} x {width_um} um")
    return SHEET_OHM[layer] * length_um / width_um


def cuts_ohm(via, count):
    if via not in CUT_OHM:
        raise ValueError(f"unknown via layer {via!r}")
    if int(count) != count or count < 1:
        raise ValueError(f"bad cut count {count!r} on {via}")
    return CUT_OHM[via] / count


def track_ohm(layer, length_um, width_um, cuts):
    """Strip resistance plus every via level in series, each level's cuts in parallel."""
    return strip_ohm(layer, length_um, width_um) + sum(cuts_ohm(via, count) for via, count in cuts.items())


def track_ph(length_um):
    if not length_um >= 0:
        raise ValueError(f"bad length {length_um!r}")
    return PH_PER_UM * length_um


def comb_ohm(layer, length_um, width_um, stripes):
    """A switch terminal's S/D stripes in parallel, each from its finger's middle to the bus."""
    if int(stripes) != stripes or stripes < 1:
        raise ValueError(f"bad stripe count {stripes!r}")
    return strip_ohm(layer, length_um, width_um) / stripes


def track_row(net, start, end, layer, length_um, width_um, cuts, comb=None, lead=None):
    """One series track; comb is (layer, length, width, stripes) of the switch terminal it lands on,
    lead (layer, length, width) the collector plate from those stripes to the terminal's via stack."""
    ohm = track_ohm(layer, length_um, width_um, cuts) + (comb_ohm(*comb) if comb else 0.0)
    text = f"{comb[0]} {comb[3]} x {comb[1]:.2f}/{comb[2]:.2f} um" if comb else "-"
    if lead:
        ohm += strip_ohm(*lead)
        text += f" + {lead[0]} {lead[1]:.2f}/{lead[2]:.2f} um"
    return {"net": net, "from": start, "to": end, "layer": layer, "length_um": round(length_um, 2),
            "width_um": round(width_um, 2),
            "cuts": " ".join(f"{via}:{count}" for via, count in cuts.items()) or "-",
            "comb": text, "ohm": round(ohm, 4), "ph": round(track_ph(length_um), 2)}


def write_report(rows, path):
    fields = ["net", "from", "to", "layer", "length_um", "width_um", "cuts", "comb", "ohm", "ph"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    print(",".join(fields))
    for row in rows:
        print(",".join(str(row[field]) for field in fields))


if __name__ == "__main__":
    import os

    import klayout.db as db

    # the kit's PCells, when run outside KLayout
    if db.Library.library_by_name("SG13_dev") is None:
        kit = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python"))
        sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401

    # LAYERS
    LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
             "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
             "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
             "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
    METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    # cut between METALS[i] and METALS[i+1]: name, size, space, lower and upper enclosure
    CUTS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05), ("Via3", 0.19, 0.29, 0.05, 0.05),
            ("Via4", 0.19, 0.29, 0.05, 0.05), ("TopVia1", 0.42, 0.42, 0.1, 0.42), ("TopVia2", 0.9, 1.06, 0.5, 0.5)]

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("meishift_core")
    layer_index = {name: layout.layer(*number) for name, number in LAYER.items()}
    pin_index = {name: layout.layer(LAYER[name][0], 2) for name in ("TopMetal2",)}
    tracks = []

    def snap(value):
        return round(value / 0.005) * 0.005

    def box(cell, layer, x1, y1, x2, y2, trans=None):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if trans is not None:
            shape = shape.transformed(trans)
        cell.shapes(layer_index[layer]).insert(shape)
        return shape

    def cut_array(cell, via, size, space, enclosure, area, trans=None):
        x1, y1, x2, y2 = area
        width, height = x2 - x1 - 2 * enclosure, y2 - y1 - 2 * enclosure
        nx = int((width + space) // (size + space) + 1e-9)
        ny = int((height + space) // (size + space) + 1e-9)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {via} in {area}")
        x0 = snap(x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2)
        y0 = snap(y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                box(cell, via, x, y, x + size, y + size, trans)
        return nx * ny

    def stack(cell, area, low, high, trans=None):
        """Metal on every level from low to high over one area, with cut arrays between; cuts per level."""
        first, last = METALS.index(low), METALS.index(high)
        counts = {}
        for level in range(first, last + 1):
            box(cell, METALS[level], *area, trans)
        for level in range(first, last):
            via, size, space, below, above = CUTS[level]
            counts[via] = cut_array(cell, via, size, space, max(below, above), area, trans)
        return counts

    def place(cell, device, params, x, y):
        variant = layout.create_cell(device, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, 0, False, x, y)
        cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        return variant, trans

    def pads(variant, trans):
        """Metal1 contact pads of a two-terminal PCell, lowest first."""
        found = []
        iterator = variant.begin_shapes_rec(layer_index["Metal1"])
        while not iterator.at_end():
            found.append(iterator.shape().dbox.transformed(iterator.dtrans()).transformed(trans))
            iterator.next()
        return sorted(found, key=lambda one: (one.center().y, one.center().x))

    # MOS WITH COMB AND BUSES
    # Drawn in its own frame with the fingers along y and the gates strapped by a poly bar under them.
    # Odd S/D stripes stay on the PCell's narrow Metal1 and run straight up into the upper bus; even
    # ones carry Via1 along their length to Metal2 stripes that cross the strap to the lower bus.
    # No Metal2 of the upper terminal lies over the fingers, which keeps the comb's S/D coupling low.
    # With collectors, every stripe stays on Metal1 and ends in a Metal1 collector beyond its edge of
    # the active area, and both via stacks stand clear of it, because Metal2 over the fingers and
    # stacks beside them carry a third of the comb's S/D capacitance. The poly bar is then
    # contacted at its end only, so the even stripes can cross it on Metal1.
    def mos(cell, trans, model, width, fingers, bus=4.0, high="TopMetal2", low_high=None, bus_min=2.4,
            stacked=("upper", "lower"), span=None, collectors=False, clear=2.5):
        finger = width / fingers
        active = fingers * 0.51 + 0.3
        device = "pmos" if "pmos" in model else "nmos"
        variant = layout.create_cell(device, "SG13_dev", {"model": model, "w": f"{width:g}u", "l": "0.13u",
                                                          "ng": str(fingers)})
        cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        reach = max(active, bus_min)
        left, right = span or (active / 2 - reach / 2, active / 2 + reach / 2)
        if collectors:
            up, down = finger + clear, -clear
            edge_up, edge_down = finger + 0.6, -0.7  # inner edges of the collectors
            plate_left, plate_right = 0.045, active - 0.045
            for k in range(fingers + 1):
                x = 0.07 + 0.51 * k
                if k % 2:
                    box(cell, "Metal1", x, 0, x + 0.16, edge_up + 0.1, trans)
                else:
                    # the PCell's own width over the active area, wider only beyond it
                    box(cell, "Metal1", x - 0.025, edge_down - 0.1, x + 0.185, 0.0, trans)
            box(cell, "Metal1", plate_left, edge_up, plate_right, up + 0.5, trans)
            box(cell, "Metal1", plate_left, down - 0.5, plate_right, edge_down, trans)
            via_rows = 0
            upper = (left, up, right, up + bus)
            lower = (left, down - bus, right, down)
            cuts_upper = stack(cell, upper, "Metal1", high, trans) if "upper" in stacked else None
            cuts_lower = stack(cell, lower, "Metal1", low_high or high, trans) if "lower" in stacked else None
            lead = {"upper": ("Metal1", up - edge_up, plate_right - plate_left),
                    "lower": ("Metal1", edge_down - down, plate_right - plate_left)}
            combs = {"upper": ("Metal1", edge_up - finger / 2, 0.16), "lower": ("Metal1", finger / 2 - edge_down, 0.16)}
            tap_at = (active / 2, down - bus - 1.3)  # outside the bus, which is Metal1 throughout
            box(cell, "GatPoly", -0.62, -0.5, active - 0.24, -0.18, trans)
            box(cell, "Cont", -0.55, -0.42, -0.39, -0.26, trans)
            box(cell, "Metal1", -0.7, -0.47, -0.34, -0.21, trans)
        else:
            via_rows = int((finger - 0.1 + 0.22) // 0.41)  # one column a stripe, so the plain 0.22 um space holds
            up, down = finger + 0.3, -0.8
            for k in range(fingers + 1):
                x = 0.07 + 0.51 * k
                if k % 2:
                    box(cell, "Metal1", x, 0, x + 0.16, up + 0.5, trans)
                    continue
                box(cell, "Metal1", x - 0.025, 0, x + 0.185, finger, trans)
                y0 = snap((finger - (via_rows * 0.19 + (via_rows - 1) * 0.22)) / 2)
                for j in range(via_rows):
                    box(cell, "Via1", x - 0.015, y0 + j * 0.41, x + 0.175, y0 + j * 0.41 + 0.19, trans)
                box(cell, "Metal2", x - 0.025, down - 0.5, x + 0.185, finger, trans)
            upper = (left, up, right, up + bus)
            lower = (left, down - bus, right, down)
            cuts_upper = stack(cell, upper, "Metal1", high, trans) if "upper" in stacked else None
            cuts_lower = stack(cell, lower, "Metal2", low_high or high, trans) if "lower" in stacked else None
            lead = {"upper": None, "lower": None}
            combs = {"upper": ("Metal1", finger / 2 + 0.8, 0.16), "lower": ("Metal2", finger / 2 + 1.3, 0.21)}
            tap_at = (active / 2, down - bus / 2)
            # gate strap
            box(cell, "GatPoly", 0.24, -0.5, active - 0.24, -0.18, trans)
            for k in range(fingers):
                x = 0.405 + 0.51 * k
                box(cell, "Cont", x - 0.08, -0.42, x + 0.08, -0.26, trans)
            box(cell, "Metal1", -0.6, -0.47, active - 0.275, -0.21, trans)
        gate = trans * db.DPoint(-0.47, -0.34) if trans else None
        contacts = 0
        iterator = variant.begin_shapes_rec(layer_index["Cont"])
        while not iterator.at_end():
            contacts += iterator.shape().dbox.transformed(iterator.dtrans()).left < 0.1
            iterator.next()
        stripes = (fingers // 2 + fingers % 2, fingers // 2 + 1)
        return {"upper": db.DBox(*upper).transformed(trans), "lower": db.DBox(*lower).transformed(trans),
                "gate": gate, "cuts_upper": cuts_upper, "cuts_lower": cuts_lower,
                "stripes": stripes, "via1_rows": via_rows,
                "comb_upper": combs["upper"] + (stripes[0],), "comb_lower": combs["lower"] + (stripes[1],),
                "lead_upper": lead["upper"], "lead_lower": lead["lower"],
                "tap": trans * db.DPoint(*tap_at), "active": active, "finger": finger, "contacts": contacts}

    def tap(cell, x, y):
        place(cell, "ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)

    def pin(name, x1, y1, x2, y2):
        area = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        top.shapes(layer_index["TopMetal2"]).insert(area)
        top.shapes(pin_index["TopMetal2"]).insert(area)
        top.shapes(pin_index["TopMetal2"]).insert(db.DText(name, db.DTrans(area.center().x, area.center().y)))

    def line(cell, layer, x, y1, y2, width=0.26):
        return box(cell, layer, x - width / 2, y1, x + width / 2, y2)

    grounds = []  # towers that hang on the vss rail

    def ground(cell, x, y, rail=True):
        """Metal1 to Metal5 tower on a substrate tap, centred at x, y."""
        stack(cell, (x - 1.2, y - 1.2, x + 1.2, y + 1.2), "Metal1", "Metal5")
        tap(cell, x, y)
        if rail and cell is top:
            grounds.append((x, y))

    def feed_pad(cell, x, y):
        """Via1 from a bus above to a Metal1 pad, where a bias line leaves."""
        box(cell, "Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        return db.DPoint(x, y)

    # VERTICAL BANDS
    Y_RES = -52.0      # top contacts of the gate and feed resistors
    Y_TRACK = -95.0    # first control track; one per um below
    Y_BOTTOM = -182.0
    TRACKS = ["mid", "sel_hp3", "sel_lp3", "sel_hp2", "sel_lp2", "sel_hp1", "sel_lp1", "sel_hp0", "sel_lp0",
              "trim180_2", "trim180_1", "trim180_0", "trim90_2", "trim90_1", "trim90_0"]
    track_y = {net: Y_TRACK - index for index, net in enumerate(TRACKS)}
    drops = []  # (x, net, foot) of every line that lands on a track

    def hang(point, net, width="0.5u", length="40u"):
        """rppd under a bias or gate line: Metal1 from the point down to its top contact, its foot to a track."""
        w, l = float(width[:-1]), float(length[:-1])
        place(top, "rppd", {"w": width, "l": length}, point.x - w / 2, Y_RES - l - 0.28)
        line(top, "Metal1", point.x, Y_RES, point.y + 0.13)
        drops.append((point.x, net, Y_RES - l - 0.56))

    def land(x, y_foot, net):
        box(top, "Metal1", x - 0.2, y_foot - 0.2, x + 0.2, y_foot + 0.2)
        box(top, "Via1", x - 0.095, y_foot - 0.095, x + 0.095, y_foot + 0.095)
        line(top, "Metal2", x, track_y[net] - 0.2, y_foot + 0.2, 0.3)
        box(top, "Via2", x - 0.095, track_y[net] - 0.095, x + 0.095, track_y[net] + 0.095)

    def comb(device, side):
        # mean path from a finger's middle to its bus or collector
        return device["comb_" + side]

    def device_tracks(net, where, cuts, pin_name, length, width, layer="TopMetal2", device=None, side=None):
        tracks.append(track_row(net, f"pin {pin_name}", where, layer, length, width, cuts,
                                comb(device, side) if device else None,
                                device["lead_" + side] if device else None))

    def terminal_cuts(device, side, stack_cuts=None):
        """Cuts that carry one terminal of a switch from its fingers up its bus."""
        stripes = device["stripes"][0 if side == "upper" else 1]
        cuts = {"Cont": stripes * device["contacts"], "Via1": stripes * device["via1_rows"]}
        cuts.update(stack_cuts if stack_cuts is not None else device["cuts_" + side])
        return cuts

    def switch_at(x, y, width, fingers, mirror=False, **options):
        trans = db.DCplxTrans(1.0, 180, True, x, y) if mirror else db.DCplxTrans(1.0, 0, False, x, y)
        device = mos(top, trans, "sg13_lv_nmos", width, fingers, **options)
        # substrate tap under the lower bus, for latch-up
        tap(top, device["tap"].x, device["tap"].y)
        return device, trans

    def cap(cell, side, x, y_top):
        """Square cap_cmim, MIM's upper left corner at x, y_top."""
        variant, trans = place(cell, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y_top - side)
        # the PCell's top plate inset depends on the size
        plate = variant.dbbox_per_layer(layer_index["TopMetal1"]).transformed(trans)
        return {"mim": db.DBox(x, y_top - side, x + side, y_top), "plate": plate}

    def ground_cap(cell, mim, below=3.0, rail=True):
        """Bottom plate of a shunt cap down to vss beside a tap, under the cap."""
        x = mim.center().x
        box(cell, "Metal5", x - 1.2, mim.bottom - 0.6 - below, x + 1.2, mim.bottom - 0.5)
        ground(cell, x, mim.bottom - 0.6 - below + 1.2, rail)

    # TRIM BANK
    # One row of nine 4.9 fF units: dummy, 1, 2, 4 units, dummy. Every bottom plate is vss, so the
    # row shares one Metal5 plate; the dummies' top plates are tied down to it.
    trim = layout.create_cell("trimcap")
    PITCH = 3.6
    unit_x = [1.0 + PITCH * i for i in range(9)]
    groups = {0: [1], 1: [2, 3], 2: [4, 5, 6, 7]}
    Y_ROW = -10.1  # top of the MIM row
    trim_points = {"gate": {}, "feed": {}}
    box(trim, "Metal5", 0.4, Y_ROW - 1.75 - 4.2, unit_x[-1] + 1.75 + 0.6, Y_ROW + 0.6)
    for x in unit_x:
        cap(trim, 1.75, x, Y_ROW)
    trim_switches = {}
    for bit, fingers in ((0, 2), (1, 4), (2, 8)):
        members = groups[bit]
        centre = (unit_x[members[0]] + unit_x[members[-1]] + 1.75) / 2
        active = fingers * 0.51 + 0.3
        trans = db.DCplxTrans(1.0, 0, False, centre - active / 2, -4.5)
        device = mos(trim, trans, "sg13_lv_nmos", 2.0 * fingers, fingers, bus=2.2, high="TopMetal2",
                     low_high="TopMetal1", stacked=("lower",), bus_min=2.0)
        trim_switches[bit] = device
        lower = device["lower"]
        box(trim, "TopMetal1", unit_x[members[0]] + 0.875 - 0.82, Y_ROW - 1.75,
            unit_x[members[-1]] + 0.875 + 0.82, lower.top)
        trim_points["gate"][bit] = device["gate"]
        trim_points["feed"][bit] = feed_pad(trim, lower.right - 0.45, lower.bottom + 0.3)
    upper_left = min(one["upper"].left for one in trim_switches.values())
    upper_right = max(one["upper"].right for one in trim_switches.values())
    trim_top_cuts = stack(trim, (1.0, -2.2, upper_right, 0.0), "Metal1", "TopMetal2")
    trim_points["feed"]["top"] = db.DPoint(1.5, -2.2)
    for index in (0, 8):
        x = unit_x[index] + 0.875
        box(trim, "TopMetal1", x - 0.82, Y_ROW - 5.6, x + 0.82, Y_ROW)
        cut_array(trim, "TopVia1", 0.42, 0.42, 0.42, (x - 0.82, Y_ROW - 5.6, x + 0.82, Y_ROW - 4.0))
    TRIM_GROUND = db.DPoint(14.95, Y_ROW - 1.75 - 2.8)
    ground(trim, TRIM_GROUND.x, TRIM_GROUND.y)
    TRIM_WIDTH = unit_x[-1] + 1.75 + 1.0

    # TWO-PATH BIT
    # SPDT pairs mirrored about the bit's axis x = centre: upper buses are the common nodes at the core
    # edge, lower buses the arm nodes. Each high-pass switch's lower bus sits on its cap's top plate and
    # the two caps share one bottom plate, the centre node, whose stub rises between the pairs.
    Y_SWITCH = -9.0  # origin of every SPDT switch, so that its upper stack ends at the core edge
    Y_ARM = Y_SWITCH - 6.5  # bottom of the arm buses
    Y_CAPS = Y_ARM - 2.6

    def two_path(centre, name, hp, lp, c_hp, c_end, c_mid, hp_feed, sel_hp, sel_lp, trims):
        width_hp, width_lp = hp[1] * 0.51 + 0.3, lp[1] * 0.51 + 0.3
        x_hp = centre - 3.5 - width_hp
        x_lp = x_hp - 2.4 - width_lp
        for side, sign in (("a", -1), ("b", 1)):
            mirror = sign > 0
            sx_hp = 2 * centre - x_hp if mirror else x_hp
            sx_lp = 2 * centre - x_lp if mirror else x_lp
            s_hp, _ = switch_at(sx_hp, Y_SWITCH, hp[0], hp[1], mirror=mirror, stacked=("lower",), collectors=True)
            s_lp, _ = switch_at(sx_lp, Y_SWITCH, lp[0], lp[1], mirror=mirror, stacked=("lower",), collectors=True)
            common = "ca" if side == "a" else "cb"
            outer = min(s_lp["upper"].left, s_lp["upper"].right) if not mirror else max(s_lp["upper"].left, s_lp["upper"].right)
            inner = x_hp + width_hp if not mirror else 2 * centre - x_hp - width_hp
            common_cuts = stack(top, (min(outer, inner), -4.0, max(outer, inner), 0.0), "Metal1", "TopMetal2")
            gap = (x_hp - 1.2) if not mirror else 2 * centre - x_hp + 1.2
            pin(f"{name}_{common}", gap - 2.0, -2.0, gap + 2.0, 0.0)
            for device, label in ((s_lp, f"xs_lp{side}"), (s_hp, f"xs_hp{side}")):
                device_tracks(f"{name}_{common}", f"x{name[1:]}.{label} upper bus",
                              terminal_cuts(device, "upper", common_cuts), f"{name}_{common}", 1.2, 4.0,
                              device=device, side="upper")
            # high-pass arm onto its cap
            x_cap = centre - 0.9 - c_hp if not mirror else centre + 0.9
            plates = cap(top, c_hp, x_cap, Y_CAPS)
            lower = s_hp["lower"]
            joint_left, joint_right = max(lower.left, plates["plate"].left) + 0.5, min(lower.right, plates["plate"].right) - 0.5
            box(top, "TopMetal1", joint_left, plates["plate"].top - 1.0, joint_right, lower.top)
            hp_node = f"x{name[1:]}.hp_{side}"
            tracks.append(track_row(hp_node, f"xs_hp{side} lower bus", f"xc_hp{side} top plate", "TopMetal1",
                                    lower.bottom - plates["plate"].top, joint_right - joint_left,
                                    terminal_cuts(s_hp, "lower"), comb(s_hp, "lower"), s_hp["lead_lower"]))
            # the bus is Metal1 throughout, so the feed line lands on it without a via
            hang(db.DPoint(lower.right - 0.6 if not mirror else lower.left + 0.6, lower.bottom + 0.3), "mid",
                 length=hp_feed)
            hang(s_hp["gate"], sel_hp)
            hang(s_lp["gate"], sel_lp)
            # low-pass arm node: strap from the lower bus round the switch to its pin
            lower = s_lp["lower"]
            if mirror:
                a, b, reach = lower.right + 2.4, lower.right + 5.4, lower.right - 1.0
            else:
                a, b, reach = lower.left - 5.4, lower.left - 2.4, lower.left + 1.0
            stack(top, (a, Y_ARM, b, 0.0), "TopMetal1", "TopMetal2")
            for level in ("TopMetal1", "TopMetal2"):
                box(top, level, min(a, reach), lower.bottom, max(b, reach), lower.top)
            arm = f"{name}_lp{side}"
            pin(arm, a, -2.0, b, 0.0)
            device_tracks(arm, f"x{name[1:]}.xs_lp{side} lower bus", terminal_cuts(s_lp, "lower"), arm,
                          -Y_ARM + 2.4, 3.0, device=s_lp, side="lower")
            if c_end:
                end = cap(top, c_end, a, Y_CAPS)
                # a small end cap's top plate is narrower than TopMetal1's minimum width, so the strap covers it whole
                half = max(end["plate"].width(), 1.7) / 2
                middle = end["plate"].center().x
                box(top, "TopMetal1", middle - half, end["plate"].bottom, middle + half, Y_ARM + 0.6)
                ground_cap(top, end["mim"])
        # centre node: shared bottom plate up to its pin
        centre_cuts = stack(top, (centre - 1.2, Y_CAPS + 1.8, centre + 1.2, 0.0), "Metal5", "TopMetal2")
        box(top, "Metal5", centre - 1.2, Y_CAPS, centre + 1.2, Y_CAPS + 2.2)
        pin(f"{name}_hpm", centre - 1.2, -2.0, centre + 1.2, 0.0)
        tracks.append(track_row(f"{name}_hpm", f"pin {name}_hpm", f"x{name[1:]}.xc_hpa/xc_hpb bottom plate",
                                "TopMetal2", -Y_CAPS - 0.6, 2.4, centre_cuts))
        # low-pass centre node: trim bank, its cap and feed, left of the bit
        x_trim = x_lp - 2.4 - 3.0 - 2.4 - TRIM_WIDTH
        top.insert(db.DCellInstArray(trim.cell_index(), db.DCplxTrans(1.0, 0, False, x_trim, 0.0)))
        grounds.append((x_trim + TRIM_GROUND.x, TRIM_GROUND.y))
        bus_left, bus_right = x_trim + upper_left, x_trim + upper_right
        pin(f"{name}_lpm", (bus_left + bus_right) / 2 - 1.5, -2.0, (bus_left + bus_right) / 2 + 1.5, 0.0)
        tracks.append(track_row(f"{name}_lpm", f"pin {name}_lpm", f"x{name[1:]}.xtrim upper bus", "TopMetal2",
                                0.0, 2.2, trim_top_cuts))
        for bit in (0, 1, 2):
            point = trim_points["gate"][bit]
            hang(db.DPoint(point.x + x_trim, point.y), trims[2 - bit])
            point = trim_points["feed"][bit]
            hang(db.DPoint(point.x + x_trim, point.y), "mid", length="20u")
        point = trim_points["feed"]["top"]
        hang(db.DPoint(point.x + x_trim, point.y), "mid", length="20u")
        if c_mid:
            mid_cap = cap(top, c_mid, x_trim - 1.0 - c_mid, -1.0)
            box(top, "TopMetal1", mid_cap["plate"].right - 2.0, -3.2, bus_left + 1.0, -1.2)
            ground_cap(top, mid_cap["mim"])
        return x_trim - (c_mid + 1.6 if c_mid else 0.0), 2 * centre - x_lp + 2.4 + 3.0

    def rotated(x_left_bus, width, fingers, bus_length, **options):
        """Switch turned by 90 degrees: upper bus on the left, lower on the right, both up to the core edge."""
        active = fingers * 0.51 + 0.3
        tx, ty = x_left_bus + width / fingers + 2.5 + options.get("bus", 4.0), -1.5 - active
        span_right = 1.5 + active
        trans = db.DCplxTrans(1.0, 90, False, tx, ty)
        device = mos(top, trans, "sg13_lv_nmos", width, fingers, span=(span_right - bus_length, span_right),
                     collectors=True, **options)
        tap(top, device["tap"].x, device["tap"].y)
        device["trans"], device["span"] = trans, (span_right - bus_length, span_right)
        return device

    # TEE BITS (22.5 and 45)
    def tee_bit(name, x, bypass, tank, c_shunt, sel_hp, sel_lp, bypass_first, nets):
        """Bypass switch and tank switch side by side, each turned so that both buses reach the core edge."""
        placed = {}
        order = ("bypass", "tank") if bypass_first else ("tank", "bypass")
        for role in order:
            width, fingers = bypass if role == "bypass" else tank
            length = max(fingers * 0.51 + 0.3, 6.5) + 1.5
            device = rotated(x, width, fingers, length)
            placed[role] = device
            x = device["lower"].right + 2.4
        for role, sel in (("bypass", sel_hp), ("tank", sel_lp)):
            hang(placed[role]["gate"], sel)
        tank_device = placed["tank"]
        lower = tank_device["lower"]
        # below the deeper of the two switches, so the plates clear both buses
        deepest = min(device[side].bottom for device in placed.values() for side in ("upper", "lower"))
        shunt = cap(top, c_shunt, snap(lower.center().x - c_shunt / 2), deepest - 2.6)
        box(top, "TopMetal1", max(shunt["plate"].left, lower.left), shunt["plate"].top - 1.0,
            min(shunt["plate"].right, lower.right), lower.bottom + 1.0)
        ground_cap(top, shunt["mim"])
        for role, labels in (("bypass", (nets[0], nets[1])), ("tank", (nets[2], nets[3]))):
            device = placed[role]
            for side, label in zip(("upper", "lower"), labels):
                bus = device[side]
                pin(label, bus.left, -2.0, bus.right, 0.0)
                device_tracks(label, f"x{name}.xm{1 if role == 'bypass' else 2} {side} bus",
                              terminal_cuts(device, side), label, bus.height() / 2, bus.width(),
                              device=device, side=side)
        t_label = nets[3]
        tracks.append(track_row(t_label, f"x{name}.xm2 lower bus", f"x{name}.xc1 top plate", "TopMetal1",
                                lower.bottom - shunt["plate"].top, min(shunt["plate"].right, lower.right)
                                - max(shunt["plate"].left, lower.left), {}))
        return placed, x - 2.4

    def dc_block(x_mim, label_plate, label_inner, to_left):
        """2 pF DC block: top plate out to the core edge, bottom plate bridged on Metal5 to its island pin."""
        block = cap(top, 36.5, x_mim, -3.0)
        if to_left:
            edge = 0.0
            cuts = stack(top, (edge, -25.25, edge + 10.0, -17.25), "TopMetal1", "TopMetal2")
            pin(label_plate, edge, -25.25, edge + 2.0, -17.25)
            gap = block["plate"].left - edge
            x_pad = block["mim"].right + 4.4
            box(top, "Metal5", block["mim"].right, -12.0, x_pad + 0.5, -2.9)
        else:
            edge = block["mim"].right + 0.6 + 1.4
            cuts = stack(top, (edge - 10.0, -25.25, edge, -17.25), "TopMetal1", "TopMetal2")
            pin(label_plate, edge - 2.0, -25.25, edge, -17.25)
            gap = edge - block["plate"].right
            x_pad = block["mim"].left - 4.4 - 3.0
            box(top, "Metal5", x_pad + 2.5, -12.0, block["mim"].left, -2.9)
        pad_cuts = stack(top, (x_pad, -12.0, x_pad + 3.0, 0.0), "Metal2", "TopMetal2")
        pin(label_inner, x_pad, -2.0, x_pad + 3.0, 0.0)
        hang(feed_pad(top, x_pad + 1.5, -11.6), "mid", width="1u", length="10u")
        tracks.append(track_row(label_plate, f"pin {label_plate}", f"{label_plate} DC block top plate", "TopMetal2",
                                gap, 8.0, cuts))
        tracks.append(track_row(label_inner, f"{label_inner} DC block bottom plate", f"pin {label_inner}",
                                "Metal5", 4.4, 9.1, {via: pad_cuts[via] for via in ("TopVia1", "TopVia2")}))
        return x_pad, x_pad + 3.0

    def left_reach(hp, lp, c_mid):
        return 3.5 + hp[1] * 0.51 + 0.3 + 2.4 + lp[1] * 0.51 + 0.3 + 7.8 + TRIM_WIDTH + (c_mid + 1.6 if c_mid else 0.0)

    # RF PATH, LEFT TO RIGHT
    _, x = dc_block(2.0, "rf_in", "n_in", True)

    centre = x + 2.4 + left_reach((95.0, 38), (100.0, 40), 6.81)
    _, x = two_path(centre, "b180", (95.0, 38), (100.0, 40), 12.25, 3.66, 6.81, "20u",
                    "sel_hp3", "sel_lp3", ("trim180_2", "trim180_1", "trim180_0"))

    # island feed and ground between bit180 and the tees
    x += 2.4
    stack(top, (x, -3.0, x + 3.0, 0.0), "Metal2", "TopMetal2")
    pin("n1", x, -2.0, x + 3.0, 0.0)
    hang(feed_pad(top, x + 1.5, -2.6), "mid", length="20u")
    x += 5.4
    stack(top, (x, -3.0, x + 3.0, 0.0), "Metal1", "TopMetal2")
    tap(top, x + 1.5, -1.5)
    grounds.append((x + 1.5, -1.5))
    pin("vss", x, -2.0, x + 3.0, 0.0)
    x += 3.0

    _, x = tee_bit("b45", x + 4.0, (102.5, 41), (37.5, 15), 3.28, "sel_hp1", "sel_lp1", True,
                   ("b45_a", "b45_b", "b45_c", "b45_t"))
    _, x = tee_bit("b22", x + 4.0, (32.5, 13), (25.0, 10), 5.03, "sel_hp0", "sel_lp0", True,
                   ("b22_a", "b22_b", "b22_c", "b22_t"))

    centre = x + 2.4 + left_reach((40.0, 16), (90.0, 36), None)
    _, x = two_path(centre, "b90", (40.0, 16), (90.0, 36), 21.0, 1.36, None, "10u",
                    "sel_hp2", "sel_lp2", ("trim90_2", "trim90_1", "trim90_0"))
    dc_block(x + 4.4 + 3.0 + 2.4, "rf_out", "n_out", False)

    # MID-BIAS
    # Both strings run top to bottom as serpentines, units side by side in one orientation,
    # with a dummy at each end tied to vss at both contacts.
    Y_STRING = -117.0
    def string(x0, pitch, width, length):
        units = []
        for index in range(6):
            variant, trans = place(top, "rppd", {"w": f"{width:g}u", "l": f"{length:g}u"},
                                   x0 + pitch * index, Y_STRING - length - 0.28)
            units.append(pads(variant, trans))
        return units

    def jumper(pad_a, pad_b):
        box(top, "Metal1", pad_a.left, pad_a.bottom, pad_b.right, pad_a.top)

    def tie_down(pad, upward):
        y = pad.top + 1.7 if upward else pad.bottom - 1.7
        box(top, "Metal1", pad.left, min(pad.center().y, y), pad.right, max(pad.center().y, y))
        ground(top, pad.center().x, y, rail=False)
        return db.DPoint(pad.center().x, y)

    def riser(point, y_to, from_metal1=True):
        if from_metal1:
            box(top, "Via1", point.x - 0.095, point.y - 0.095, point.x + 0.095, point.y + 0.095)
        line(top, "Metal2", point.x, min(point.y, y_to) - 0.15, max(point.y, y_to) + 0.15, 0.3)
        box(top, "Via2", point.x - 0.095, y_to - 0.095, point.x + 0.095, y_to + 0.095)

    def m3(x1, x2, y):
        box(top, "Metal3", min(x1, x2) - 0.2, y - 0.2, max(x1, x2) + 0.2, y + 0.2)

    steady = string(3.0, 3.0, 1.0, 58.1)
    boost = string(25.0, 4.0, 2.0, 7.56)
    for units in (steady, boost):
        jumper(units[1][0], units[2][0])
        jumper(units[2][1], units[3][1])
        jumper(units[3][0], units[4][0])
        ties = []
        for index in (0, 5):
            ties += [tie_down(units[index][1], True), tie_down(units[index][0], False)]
        units.append(ties)
    jumper(steady[4][1], steady[5][1])

    # The steady string's foot is mid itself; the start-up string's foot is its tap,
    # which drops onto the pass switch under the string.
    X_MID = 21.5
    feet = {}
    for name, units in (("steady", steady), ("boost", boost)):
        feet[name] = db.DPoint(units[3][0].right - 0.5, units[3][0].center().y)
        foot = feet[name]
        box(top, "Via1", foot.x - 0.095, foot.y - 0.095, foot.x + 0.095, foot.y + 0.095)
    foot = feet["steady"]
    box(top, "Metal2", min(X_MID, foot.x) - 0.2, foot.y - 0.2, max(X_MID, foot.x) + 0.2, foot.y + 0.2)

    # PASS SWITCH AND ITS DUMMY
    # The pass switch's upper bus goes to the tap; both dummy buses and the pass
    # switch's lower bus go along Metal2 to the mid line.
    X_DUMMY, X_PASS, Y_PASS = 28.4, 33.0, -132.4
    xnd = mos(top, db.DCplxTrans(1.0, 0, False, X_DUMMY, Y_PASS), "sg13_lv_nmos", 5.0, 4, bus=0.6, high="Metal2")
    xnp = mos(top, db.DCplxTrans(1.0, 0, False, X_PASS, Y_PASS), "sg13_lv_nmos", 10.0, 8, bus=0.6, high="Metal2")
    box(top, "Metal2", xnd["upper"].right - 0.4, xnd["lower"].bottom, xnd["upper"].right, xnd["upper"].top)
    tap_drop = xnp["upper"].right - 0.6
    foot = feet["boost"]
    box(top, "Metal2", tap_drop - 0.2, foot.y - 0.2, foot.x + 0.2, foot.y + 0.2)
    box(top, "Metal2", tap_drop - 0.2, xnp["upper"].bottom, tap_drop + 0.2, foot.y + 0.2)
    box(top, "Metal2", X_MID - 0.15, xnp["lower"].bottom + 0.1, xnp["lower"].left + 0.5, xnp["lower"].top - 0.1)
    line(top, "Metal2", X_MID, steady[3][0].center().y - 0.15, track_y["mid"] + 0.15, 0.3)
    box(top, "Via2", X_MID - 0.095, track_y["mid"] - 0.095, X_MID + 0.095, track_y["mid"] + 0.095)
    drops.append((X_MID, "mid", None))

    decoupling = cap(top, 36.5, 25.0, -134.0)
    stack(top, (X_MID - 1.2, -152.0, X_MID + 1.2, -149.0), "Metal2", "TopMetal1")
    box(top, "TopMetal1", X_MID - 1.2, -152.0, decoupling["plate"].left + 1.0, -149.0)
    ground_cap(top, decoupling["mim"], rail=False)
    decoupling_ground = db.DPoint(decoupling["mim"].center().x, decoupling["mim"].bottom - 0.6 - 3.0 + 1.2)

    def mos_at(model, width, fingers, x0, well):
        trans = db.DCplxTrans(1.0, 0, False, x0, -125.0)
        device = mos(top, trans, model, width, fingers, bus=1.0, high="Metal2")
        centre = db.DPoint(device["lower"].center().x, device["lower"].center().y)
        place(top, "ntap1" if well else "ptap1", {"w": "1u", "l": "1u"}, centre.x - 0.5, centre.y - 0.5)
        box(top, "Via1", centre.x - 0.095, centre.y - 0.095, centre.x + 0.095, centre.y + 0.095)
        return device

    xps = mos_at("sg13_lv_pmos", 10.0, 2, 52.0, True)
    xpb = mos_at("sg13_lv_pmos", 33.0, 6, 60.0, True)
    xns = mos_at("sg13_lv_nmos", 40.0, 8, 70.0, False)
    box(top, "NWell", 50.0, -128.6, 65.2, -117.6)
    for source, y_line, device in ((steady[1][1], -110.6, xps), (boost[1][1], -111.4, xpb),
                                   (boost[4][1], -112.2, xns)):
        riser(source.center(), y_line)
        drain = db.DPoint(device["upper"].right - 0.6, device["upper"].center().y)
        riser(drain, y_line, from_metal1=False)
        m3(source.center().x, drain.x, y_line)

    # vdd: both pmos sources, down to its pin under the nmos
    box(top, "Metal2", xps["lower"].left, xps["lower"].bottom, xpb["lower"].right, xps["lower"].top)
    X_VDD = 77.0
    box(top, "Metal2", xpb["lower"].right - 0.8, -128.0, xpb["lower"].right, xpb["lower"].bottom)
    box(top, "Metal2", xpb["lower"].right - 0.8, -128.0, X_VDD + 0.3, -127.4)
    line(top, "Metal2", X_VDD, Y_BOTTOM + 1.5, -127.4, 0.6)
    stack(top, (X_VDD - 2.0, Y_BOTTOM, X_VDD + 2.0, Y_BOTTOM + 3.0), "Metal2", "TopMetal2")
    pin("vdd", X_VDD - 2.0, Y_BOTTOM, X_VDD + 2.0, Y_BOTTOM + 3.0)
    for device, name in ((xps, "steady_n"), (xpb, "boost_n"), (xns, "sink")):
        gate = device["gate"]
        stack(top, (gate.x - 2.0, Y_BOTTOM, gate.x + 2.0, Y_BOTTOM + 3.0), "Metal1", "TopMetal2")
        pin(name, gate.x - 2.0, Y_BOTTOM, gate.x + 2.0, Y_BOTTOM + 3.0)
    line(top, "Metal1", xps["gate"].x, Y_BOTTOM + 1.5, xps["gate"].y + 0.13)

    # START-UP GATE RESISTORS
    # Each rail switch's gate line runs through its rppd beside the decoupling cap, so
    # the pass switch, which sees sink directly, always opens first.
    def gate_resistor(device, x, y_low, length, jog_low, jog_high):
        variant, trans = place(top, "rppd", {"w": "0.5u", "l": f"{length:g}u"}, x - 0.25, y_low)
        low, high = pads(variant, trans)[0], pads(variant, trans)[-1]
        gate = device["gate"]
        line(top, "Metal1", gate.x, Y_BOTTOM + 1.5, jog_low + 0.13)
        box(top, "Metal1", min(gate.x, x) - 0.13, jog_low - 0.13, max(gate.x, x) + 0.13, jog_low + 0.13)
        line(top, "Metal1", x, jog_low - 0.13, low.center().y)
        line(top, "Metal1", x, high.center().y, jog_high + 0.13)
        box(top, "Metal1", min(gate.x, x) - 0.13, jog_high - 0.13, max(gate.x, x) + 0.13, jog_high + 0.13)
        line(top, "Metal1", gate.x, jog_high - 0.13, gate.y + 0.13)
        return low

    gate_resistor(xpb, 64.0, -172.0, 40.0, -176.0, -130.0)
    sink_low = gate_resistor(xns, xns["gate"].x, -165.0, 30.0, -170.0, -133.0)

    def via_to_metal3(point):
        box(top, "Metal1", point.x - 0.2, point.y - 0.2, point.x + 0.2, point.y + 0.2)
        box(top, "Via1", point.x - 0.095, point.y - 0.095, point.x + 0.095, point.y + 0.095)
        box(top, "Metal2", point.x - 0.2, point.y - 0.2, point.x + 0.2, point.y + 0.2)
        box(top, "Via2", point.x - 0.095, point.y - 0.095, point.x + 0.095, point.y + 0.095)

    # pass switch gate: Metal3 round the cap's corner to the sink line below its resistor
    gate = xnp["gate"]
    y_sink = -172.0
    for point in (gate, db.DPoint(xns["gate"].x, y_sink)):
        via_to_metal3(point)
    X_TURN = 66.5
    m3(gate.x, X_TURN, gate.y)
    box(top, "Metal3", X_TURN - 0.2, y_sink - 0.2, X_TURN + 0.2, gate.y + 0.2)
    m3(X_TURN, xns["gate"].x, y_sink)

    # dummy gate: Metal3 down beside the cap to the boost_n line below its resistor
    gate = xnd["gate"]
    y_boost = -177.0
    for point in (gate, db.DPoint(xpb["gate"].x, y_boost)):
        via_to_metal3(point)
    box(top, "Metal3", gate.x - 0.2, y_boost - 0.2, gate.x + 0.2, gate.y + 0.2)
    m3(gate.x, xpb["gate"].x, y_boost)

    # VSS
    # Metal4: one rail under the RF row that every shunt cap's tower and the vss pin hang on,
    # and a loop through the mid-bias ties, the nmos source and the decoupling cap.
    Y_RAIL = -49.0

    def m4_line(x1, y1, x2, y2):
        box(top, "Metal4", min(x1, x2) - 0.5, min(y1, y2) - 0.5, max(x1, x2) + 0.5, max(y1, y2) + 0.5)

    steady_ties, boost_ties = steady[6], boost[6]
    x_left = steady_ties[0].x
    m4_line(x_left, Y_RAIL, max(x for x, _ in grounds), Y_RAIL)
    for x_ground, y_ground in grounds:
        m4_line(x_ground, y_ground, x_ground, Y_RAIL)
    m4_line(x_left, Y_RAIL, x_left, steady_ties[1].y)
    m4_line(x_left, steady_ties[0].y, boost_ties[2].x, steady_ties[0].y)
    m4_line(x_left, steady_ties[1].y, decoupling_ground.x, steady_ties[1].y)
    m4_line(decoupling_ground.x, steady_ties[1].y, decoupling_ground.x, decoupling_ground.y)
    sink_source = xns["lower"]
    stack(top, (sink_source.left, sink_source.bottom, sink_source.right, sink_source.top), "Metal2", "Metal4")
    m4_line(boost_ties[0].x, boost_ties[0].y, boost_ties[0].x, boost_ties[1].y)
    m4_line(boost_ties[1].x, boost_ties[1].y, sink_source.center().x, boost_ties[1].y)
    m4_line(sink_source.center().x, boost_ties[1].y, sink_source.center().x, sink_source.center().y)

    # CONTROL TRACKS AND PINS
    # Each resistor's foot drops on Metal2 to its own Metal3 track; each track drops to its pin.
    for x_drop, net, foot in drops:
        if foot is not None:
            land(x_drop, foot, net)
    busy = [x_drop for x_drop, _, _ in drops]
    x_pin = 92.0
    for net in TRACKS[1:]:
        x_line = next(x_pin + offset for offset in (0.0, 0.6, -0.6, 1.2, -1.2)
                      if all(abs(x_pin + offset - other) > 0.8 for other in busy))
        y = track_y[net]
        line(top, "Metal2", x_line, Y_BOTTOM + 1.5, y + 0.15, 0.3)
        box(top, "Via2", x_line - 0.095, y - 0.095, x_line + 0.095, y + 0.095)
        stack(top, (x_pin - 2.0, Y_BOTTOM, x_pin + 2.0, Y_BOTTOM + 3.0), "Metal2", "TopMetal2")
        pin(net, x_pin - 2.0, Y_BOTTOM, x_pin + 2.0, Y_BOTTOM + 3.0)
        drops.append((x_line, net, None))
        x_pin += 6.0
    for net in TRACKS:
        xs = [x_drop for x_drop, one, _ in drops if one == net]
        m3(min(xs), max(xs), track_y[net])

    # OUTPUT
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/meishift_core.gds")
    report = Path(sys.argv[2]) if len(sys.argv) > 2 else gds.parent.parent / "meishift_core_tracks.csv"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    write_report(tracks, report)
