import os
import sys
from fractions import Fraction

import klayout.db as db

# WEIGHTS
LONG = 8   # units in a long string
SHORT = 7  # units in a short string
STRINGS = {0: (2, 8), 1: (0, 9), 2: (1, 6), 3: (2, 2)}  # weight: (long strings, short strings)
TAP_WEIGHTS = [3, 2, 1, 0, 1, 2, 3]                      # tap 0 to 6 of each output

# FLOOR PLAN
# Five rows of strings, listed from top to bottom. The middle row holds every long string,
# eight units apart on either side of a gap of eight dummy units. The other rows hold 21
# short strings each, seven units apart. I and Q strings alternate along every row, except
# that near the centre of each outer row two strings trade places. With strict alternation
# in these rows no assignment puts every centroid exactly on the centre. The rows are point
# symmetric, with tap k of an output opposite tap 6 - k, and each tap's conductance-weighted
# centroid lies at the array centre in x and y (check_centroids), so linear gradients
# cancel for every weight.
ROWS = [
    "i3 q4 i1 q5 i2 q2 i5 q3 q1 i2 q4 i4 i3 q4 i2 q1 i4 q2 i1 q5 i5",
    "q3 i4 q2 i3 q1 i4 q5 i3 q2 i2 q3 i5 q6 i4 q0 i1 q3 i6 q4 i0 q2",
    "i3 q3 i0 q0 i6 q6 i5 q5 - q1 i1 q0 i0 q6 i6 q3 i3",
    "q4 i6 q2 i0 q3 i5 q6 i2 q0 i1 q3 i4 q4 i3 q1 i2 q5 i3 q4 i2 q3",
    "i1 q1 i5 q4 i2 q5 i4 q2 i3 i2 q2 i4 q5 q3 i1 q4 i4 q1 i5 q2 i3",
]
MIDDLE = 2
GAP_UNITS = 8    # dummies at the centre of the middle row
END_DUMMIES = 2  # dummies at each end of every row, and a full dummy row above and below

# GEOMETRY (nm)
PITCH = 860          # unit pitch: the pSD of neighbours abuts and their SalBlock merges
UNIT_LENGTH = 52000
PAD_BOTTOM = (-430, -130)
PAD_TOP = (52130, 52430)
UNIT_HALO = (-610, 52610)  # pSD extent of the PCell in y
TRACK_WIDTH = 250
TRACK_PITCH = 500
TRACK_MARGIN = 1000  # from a unit end to the nearest track
GROUP_GAP = 1000     # between the two track groups of a channel
BUS_WIDTH = 400
BUS_PITCH = 2000
RING_GAP = 1000
RING_WIDTH = 600
VIA = 190
CONTACT = 160

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0),
    "metal1": (8, 0), "metal1_pin": (8, 2), "metal1_text": (8, 25),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "metal4_pin": (50, 2), "metal4_text": (50, 25),
}

I_NETS = [f"tap_i{k}" for k in range(7)] + ["sum_i"]
Q_NETS = [f"tap_q{k}" for k in range(7)] + ["sum_q"]
UPPER_ORDER = (["sum_i", "vss_shield_sums", "sum_q", "vss_shield_taps"]
               + [name for pair in zip(I_NETS[:7], Q_NETS[:7]) for name in pair] + ["vss_dummies"])
LOWER_ORDER = ["sum_i", "vss_shield_sums", "sum_q", "vss_dummies"]


def fail(message):
    # KLayout ends with status 0 on a SystemExit that carries a message.
    print(f"summer_layout: {message}", file=sys.stderr)
    sys.exit(1)


def tap_net(name):
    return f"tap_{name[0]}{name[1]}"


def sum_net(name):
    return f"sum_{name[0]}"


# STRINGS FROM THE FLOOR PLAN
def plan():
    """Each string as (row, first slot, length, tap). Slots are unit centres in pitches from the array centre."""
    strings = []
    for row, text in enumerate(ROWS):
        names = text.split()
        if row == MIDDLE:
            middle = names.index("-")
            left, right = names[:middle], names[middle + 1:]
            start = Fraction(-GAP_UNITS, 2) - LONG * len(left) + Fraction(1, 2)
            for name in left:
                strings.append((row, start, LONG, name))
                start += LONG
            start = Fraction(GAP_UNITS, 2) + Fraction(1, 2)
            for name in right:
                strings.append((row, start, LONG, name))
                start += LONG
        else:
            start = Fraction(-SHORT * len(names) + 1, 2)
            for name in names:
                strings.append((row, start, SHORT, name))
                start += SHORT
    return strings


def check_counts(strings):
    for channel in "iq":
        for position, weight in enumerate(TAP_WEIGHTS):
            name = f"{channel}{position}"
            found = (sum(1 for *_, length, tap in strings if tap == name and length == LONG),
                     sum(1 for *_, length, tap in strings if tap == name and length == SHORT))
            if found != STRINGS[weight]:
                fail(f"floor plan gives {name} {found} long and short strings, weight w{weight} needs {STRINGS[weight]}")


def check_centroids(strings, row_y):
    """A string's conductance is 1/n of a unit's, so each string enters with its mean position over n."""
    for name in sorted({tap for *_, tap in strings}):
        x = sum((start + Fraction(length - 1, 2)) / length for row, start, length, tap in strings if tap == name)
        y = sum(Fraction(row_y[row]) / length for row, start, length, tap in strings if tap == name)
        if x != 0 or y != 0:
            fail(f"the weighted centroid of {name} is off the array centre by {float(x):g} pitches in x and {float(y):g} nm in y")


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("summer_array")
        self.unit = self.layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "52u"})
        if self.unit is None:
            fail("the SG13_dev library has no rppd; set KLAYOUT_PATH to the PDK's klayout folder")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.index[layer]).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def via(self, layer, x, y):
        self.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.Text(text, db.Trans(int(x), int(y))))

    def place_unit(self, slot, y0):
        self.top.insert(db.CellInstArray(self.unit.cell_index(), db.Trans(int(slot * PITCH) - 250, int(y0))))


def unit_x(slot):
    """Left edge of the unit's poly."""
    return int(slot * PITCH) - 250


def track_y(y0, end, name):
    if end == "bottom":
        return y0 - TRACK_MARGIN - UPPER_ORDER.index(name) * TRACK_PITCH
    return y0 + UNIT_LENGTH + TRACK_MARGIN + LOWER_ORDER.index(name) * TRACK_PITCH


def pad(slot, y0, end):
    low, high = PAD_BOTTOM if end == "bottom" else PAD_TOP
    return unit_x(slot) + 20, y0 + low, unit_x(slot) + 480, y0 + high


def main():
    strings = plan()
    check_counts(strings)

    # ROWS AND CHANNELS
    # Rows are numbered from the top of the floor plan; y0 is the bottom of a unit's poly.
    # Every channel has the same height so that the rows lie on an even pitch.
    upper_count = len(UPPER_ORDER)
    lower_count = len(LOWER_ORDER)
    channel = 2 * TRACK_MARGIN + GROUP_GAP + (upper_count - 1 + lower_count - 1) * TRACK_PITCH
    row_pitch = UNIT_LENGTH + channel
    count = len(ROWS)
    row_y = {row: (count // 2 - row) * row_pitch for row in range(count)}
    check_centroids(strings, {row: row_y[row] - row_y[MIDDLE] for row in range(count)})

    drawing = Drawing()
    ends = []  # (slot, y0, end, net)

    # SIGNAL UNITS AND STRAPS
    for row, start, length, name in strings:
        y0 = row_y[row]
        for unit in range(length):
            drawing.place_unit(start + unit, y0)
        for unit in range(length - 1):
            end = "top" if unit % 2 == 0 else "bottom"
            left = pad(start + unit, y0, end)
            right = pad(start + unit + 1, y0, end)
            drawing.box("metal1", left[0], left[1], right[2], right[3])
        ends.append((start, y0, "bottom", tap_net(name)))
        ends.append((start + length - 1, y0, "bottom" if length % 2 == 0 else "top", sum_net(name)))

    # DUMMIES
    short_half = Fraction(SHORT * len(ROWS[0].split()), 2)
    middle_half = Fraction(GAP_UNITS, 2) + LONG * len(ROWS[MIDDLE].split("-")[0].split())
    # The middle row lies on a grid half a pitch from the short rows; it is padded out to
    # reach half a pitch beyond them.
    middle_padding = int(short_half - middle_half) + 1
    dummy_rows = {-1: row_y[0] + row_pitch, count: row_y[count - 1] - row_pitch}
    first_slot, last_slot = {}, {}
    for row in range(count):
        half = short_half if row != MIDDLE else middle_half + middle_padding
        first_slot[row] = -half + Fraction(1, 2) - END_DUMMIES
        last_slot[row] = half - Fraction(1, 2) + END_DUMMIES
    outer = max(last_slot.values()) + Fraction(1, 2)
    for row in dummy_rows:
        first_slot[row], last_slot[row] = -outer, outer
    dummy_bars = []  # (first slot, last slot, y0, towards): M1 bars over the dummies' pads
    for row in list(range(count)) + list(dummy_rows):
        y0 = row_y.get(row, dummy_rows.get(row))
        if row in dummy_rows:
            runs = [(first_slot[row], last_slot[row], "both")]
        else:
            inner = END_DUMMIES + (middle_padding if row == MIDDLE else 0)
            runs = [(first_slot[row], first_slot[row] + inner - 1, "left"),
                    (last_slot[row] - inner + 1, last_slot[row], "right")]
            if row == MIDDLE:
                runs.append((Fraction(1 - GAP_UNITS, 2), Fraction(GAP_UNITS - 1, 2), "centre"))
        for first, last, towards in runs:
            slot = first
            while slot <= last:
                drawing.place_unit(slot, y0)
                slot += 1
            dummy_bars.append((first, last, y0, towards))

    # EXTENT AND SUBSTRATE RING
    left_edge = unit_x(min(first_slot.values())) - 200
    right_edge = unit_x(max(last_slot.values())) + 700
    bottom_edge = min(dummy_rows.values()) + UNIT_HALO[0]
    top_edge = max(dummy_rows.values()) + UNIT_HALO[1]
    ring = (left_edge - RING_GAP - RING_WIDTH, bottom_edge - RING_GAP - RING_WIDTH,
            right_edge + RING_GAP + RING_WIDTH, top_edge + RING_GAP + RING_WIDTH)
    sides = [(ring[0], ring[1], ring[0] + RING_WIDTH, ring[3]), (ring[2] - RING_WIDTH, ring[1], ring[2], ring[3]),
             (ring[0], ring[1], ring[2], ring[1] + RING_WIDTH), (ring[0], ring[3] - RING_WIDTH, ring[2], ring[3])]
    for side in sides:
        drawing.box("activ", *side)
        drawing.box("psd", side[0] - 30, side[1] - 30, side[2] + 30, side[3] + 30)
        drawing.box("metal1", *side)
    ring_left = ring[0] + RING_WIDTH // 2
    ring_right = ring[2] - RING_WIDTH // 2
    for x in (ring_left, ring_right):
        for y in range(ring[1] + 500, ring[3] - 400, 500):
            drawing.box("cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    for y in (ring[1] + RING_WIDTH // 2, ring[3] - RING_WIDTH // 2):
        for x in range(ring[0] + 1000, ring[2] - 900, 500):
            drawing.box("cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)

    # DUMMY TIES
    # Both ends of every dummy go to vss, so LVS drops them as shorted dummies. The centre
    # dummies reach vss through their own tracks in the channels above and below.
    for first, last, y0, towards in dummy_bars:
        for end in ("bottom", "top"):
            low, high = PAD_BOTTOM if end == "bottom" else PAD_TOP
            left = pad(first, y0, end)[0]
            right = pad(last, y0, end)[2]
            if towards in ("left", "both"):
                left = ring[0]
            if towards in ("right", "both"):
                right = ring[2]
            drawing.box("metal1", left, y0 + low, right, y0 + high)
            if towards == "centre":
                ends.append(((first + last) / 2 - Fraction(1, 2), y0, end, "vss"))

    # TRACKS
    # A channel holds an upper group serving the bottom ends of the row above it and a
    # lower group serving the top ends of the row below it, so that no two stubs cross.
    # Grounded shields run between the two sums and between the sums and the taps, because
    # a tap's square wave coupled straight into a sum node is not weighted and adds odd
    # harmonics.
    # A tap or sum track runs from its bus only as far as its last stub, which keeps the
    # I and Q tracks of a channel mostly apart.
    tracks = {}  # (y0 of the row served, end, track name): y of the track
    reach = {}   # the same key: x of the stubs on the track
    for slot, y0, end, net in ends:
        name = "vss_dummies" if net == "vss" else net
        y = track_y(y0, end, name)
        for order in (UPPER_ORDER if end == "bottom" else LOWER_ORDER):
            if order.startswith("vss_shield"):
                tracks[(y0, end, order)] = track_y(y0, end, order)
        tracks[(y0, end, name)] = y
        x = unit_x(slot) + 250
        reach.setdefault((y0, end, name), []).append(x)

        # stub from the pad to the track
        pad_box = pad(slot, y0, end)
        pad_y = (pad_box[1] + pad_box[3]) // 2
        drawing.via("via1", x, pad_y)
        drawing.via("via2", x, y)
        low, high = sorted((pad_y, y))
        drawing.box("metal2", x - 150, low - VIA // 2 - 50, x + 150, high + VIA // 2 + 50)

    # BUSES
    # I nets run up the left side and Q nets up the right, outside the ring, on Metal4,
    # with the sum nearest the ring and a grounded shield between it and the taps.
    bus_x = {}
    for side, nets in ((-1, ["sum_i", "vss_left"] + I_NETS[:7]), (1, ["sum_q", "vss_right"] + Q_NETS[:7])):
        edge = ring[0] if side < 0 else ring[2]
        for position, net in enumerate(nets):
            bus_x[net] = edge + side * (1500 + position * BUS_PITCH)
    for key, y in tracks.items():
        y0, end, name = key
        if name.startswith("vss"):
            left, right = bus_x["vss_left"] - 300, bus_x["vss_right"] + 300
            for x in (ring_left, ring_right):
                drawing.via("via2", x, y)
                drawing.box("metal2", x - 250, y - 250, x + 250, y + 250)
                drawing.via("via1", x, y)
            for x in (bus_x["vss_left"], bus_x["vss_right"]):
                drawing.via("via3", x, y)
        elif name in I_NETS:
            left, right = bus_x[name] - 300, max(reach[key]) + 300
            drawing.via("via3", bus_x[name], y)
        else:
            left, right = min(reach[key]) - 300, bus_x[name] + 300
            drawing.via("via3", bus_x[name], y)
        drawing.box("metal3", left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
    for net, x in bus_x.items():
        ys = [y for (y0, end, name), y in tracks.items() if name == net or net.startswith("vss") and name.startswith("vss")]
        bottom, top = min(ys) - 400, ring[3]
        drawing.box("metal4", x - BUS_WIDTH // 2, bottom, x + BUS_WIDTH // 2, top)

        # port at the top of the bus
        if not net.startswith("vss"):
            drawing.box("metal4_pin", x - BUS_WIDTH // 2, top - 2000, x + BUS_WIDTH // 2, top)
            drawing.label("metal4_text", net, x, top - 1000)
    drawing.box("metal1_pin", ring[0], ring[1], ring[0] + RING_WIDTH, ring[1] + 4000)
    drawing.label("metal1_text", "vss", ring_left, ring[1] + 2000)

    gds = path_of_gds()
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    drawing.layout.write(gds)
    width, height = drawing.top.dbbox().width(), drawing.top.dbbox().height()
    print(f"wrote {gds}: {len(strings)} strings, {width:.1f} um x {height:.1f} um")

    if globals().get("png"):
        picture(globals()["png"])


# PICTURE
def picture(path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path_of_gds(), True)
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 600, 1600)
    print(f"wrote {path}")


def path_of_gds():
    return globals().get("gds", "build/gds/summer_array.gds")


main()
