# Ormeld prescaler layout
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("prescaler")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA = [None, "Via1", "Via2", "Via3", "Via4"]
PITCH = 0.51  # contact row to contact row of the kit's 0.13 um transistors


class Dev:
    """A placed transistor; contact rows and gates count from its left edge."""

    def __init__(self, x, y, ng, height):
        self.x, self.y, self.ng, self.top = x, y, ng, y + height
        self.right = x + 0.3 + PITCH * ng

    def row(self, k):
        return self.x + 0.15 + PITCH * k

    def gate(self, k):
        return self.x + 0.405 + PITCH * k


class Frame:
    """Local coordinates: x from a left edge, y away from the clock channel."""

    def __init__(self, x=0.0, flip=False):
        self.x, self.sign = x, -1 if flip else 1

    def at(self, x, y):
        return self.x + x, self.sign * y

    def rect(self, name, x0, y0, x1, y1):
        (xa, ya), (xb, yb) = self.at(x0, y0), self.at(x1, y1)
        top.shapes(layer[name]).insert(db.DBox(min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb)))

    def place(self, kind, x, y, **params):
        cell = layout.create_cell(kind, "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, self.sign < 0, *self.at(x, y))))
        return cell

    def mos(self, x, y, w, ng, kind="nmos"):
        cell = self.place(kind, x, y, w=f"{w}u", l="0.13u", ng=str(ng))
        return Dev(x, y, ng, cell.dbbox_per_layer(layer["Activ"]).height())

    def via(self, x, y, low, high, pad=0.4):
        for level in range(low, high + 1):
            half = 0.145 if level == 1 else pad / 2
            self.rect(METAL[level], x - half, y - half, x + half, y + half)
        for level in range(low, high):
            self.rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def wire(self, level, width, *points):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(METAL[level], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def strap(self, dev, rows, y, width=0.3, extend=()):
        """Metal2 across contact rows of dev at height y, a Via1 on each row."""
        xs = [dev.row(k) for k in rows]
        for x in xs:
            self.via(x, y, 1, 2, pad=0.29)
        xs += list(extend)
        self.rect("Metal2", min(xs) - 0.145, y - width / 2, max(xs) + 0.145, y + width / 2)

    def gate_bar(self, dev, below=False, at=None, reach=0.18):
        """Poly bar over all gates of dev, on top or below; returns its y.

        With at, the bar gets one contact there under a short Metal1 pad. A contact on every gate
        under a full Metal1 bar cost each clock net 1.3 fF, and the poly spreads the gate well enough."""
        edge, s = (dev.y, -1) if below else (dev.top, 1)
        x0, x1 = dev.gate(0), dev.gate(dev.ng - 1)
        self.rect("GatPoly", x0 - 0.15, edge + s * 0.17, x1 + 0.15, edge + s * 0.48)
        if at is None:
            self.rect("Metal1", x0 - 0.13, edge + s * 0.20, x1 + 0.13, edge + s * 0.46)
            contacts = [dev.gate(k) for k in range(dev.ng)]
        else:
            self.rect("Metal1", at - reach, edge + s * 0.20, at + reach, edge + s * 0.46)
            contacts = [at]
        for x in contacts:
            self.rect("Cont", x - 0.08, edge + s * 0.25, x + 0.08, edge + s * 0.41)
        return edge + s * 0.33


def pin(name, metal, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, x, y))


chip = Frame()
YC = 1.3   # clock devices' active, up from the centre line of the clock channel
GAP = 0.5  # between the device groups of a pair row


def latch(f, clock, hold_w, load, left, right):
    """CML latch in frame f: clock pair at the channel, pair row, loads.

    clock and the data devices are (w, ng), load is (w, l). One data device a side makes a slave;
    a master has two in parallel on the P side and two in series on the N side."""
    width = 0.3 + PITCH * clock[1]
    ax = width + 0.3
    mcd = f.mos(0, YC, *clock)
    mch = f.mos(width + 0.6, YC, *clock)
    yp = mcd.top + 0.6

    # place the pair row
    hp = f.mos(ax - 1.17, yp, hold_w, 2)
    hn = f.mos(ax - 0.15, yp, hold_w, 2)
    if len(left) == 1:
        lefts = [f.mos(hp.x - GAP - 1.32, yp, *left[0])]
        rights = [f.mos(hn.right + GAP, yp, *right[0])]
        sources = [(lefts[0], 0), (lefts[0], 2)], [(rights[0], 0), (rights[0], 2)]
        drains = [(lefts[0], 1)], [(rights[0], 1)]
    else:
        # Latch 3's parallel pair differs in width, so its devices share no contact row.
        lefts = [f.mos(hp.x - GAP - 3.04, yp, *left[0]), f.mos(hp.x - GAP - 1.32, yp, *left[1])]
        upper = f.mos(hn.right + GAP, yp, *right[0])
        lower = f.mos(upper.x + 2.04, yp, *right[1])
        rights = [upper, lower]
        sources = [(d, k) for d in lefts for k in (0, 2)], [(lower, 1), (lower, 3)]
        drains = [(d, 1) for d in lefts], [(upper, 1), (upper, 3)]

        # join the series node
        y_mid = (yp + min(upper.top, lower.top)) / 2
        f.strap(upper, (0, 2, 4), y_mid)
        f.strap(lower, (2, 4), y_mid, extend=(lower.row(0),))

    # tie the clock pair
    for dev in (mcd, mch):
        f.gate_bar(dev, below=True, at=dev.row(clock[1] // 2), reach=0.75)
        for k in range(0, clock[1] + 1, 2):
            f.rect("Metal1", dev.row(k) - 0.145, YC + 0.055, dev.row(k) + 0.145, YC + 0.775)
            for y in (YC + 0.2, YC + 0.63):
                f.rect("Via1", dev.row(k) - 0.095, y - 0.095, dev.row(k) + 0.095, y + 0.095)
        f.strap(dev, range(1, clock[1], 2), YC + 1.22, extend=(dev.row(0), dev.row(clock[1])))
    f.rect("Metal2", -0.3, YC + 0.1, mch.right + 0.3, YC + 0.82)

    # strap the pair row's sources
    ys = yp + 0.25
    for side in sources:
        xs = [dev.row(k) for dev, k in side]
        for x in xs:
            f.via(x, ys, 1, 2, pad=0.29)
        f.rect("Metal2", min(xs) - 0.145, ys - 0.15, max(xs) + 0.145, ys + 0.15)
    f.strap(hp, (0, 2), ys, extend=(hn.row(2),))
    f.via(hn.row(2), ys, 1, 2, pad=0.29)

    # join the data tail on a Metal2 bridge, the hold tail on Metal3 across it
    y_bridge = (YC + 1.37 + yp + 0.1) / 2
    x_left, x_right = sources[0][0][0].row(0), sources[1][-1][0].row(sources[1][-1][1])
    f.rect("Metal2", x_left - 0.145, y_bridge - 0.15, x_right + 0.145, y_bridge + 0.15)
    f.wire(2, 0.29, (x_left, ys), (x_left, y_bridge))
    f.wire(2, 0.29, (x_right, ys), (x_right, y_bridge))
    f.wire(2, 0.29, (mcd.row(clock[1] - 1), YC + 1.22), (mcd.row(clock[1] - 1), y_bridge))
    f.via(hn.row(2), ys, 2, 3, pad=0.29)
    f.via(hn.row(2), YC + 1.22, 2, 3, pad=0.29)
    f.wire(3, 0.2, (hn.row(2), YC + 1.22), (hn.row(2), ys))

    # join the drains to the output spines beside the axis
    xp, xn = ax - 0.25, ax + 0.25
    yd_p = min(d.top for d in lefts + [hp]) - 0.3
    yd_n = min(d.top for d in rights + [hn]) - 0.3
    for side, hold, x, yd in ((drains[0], hp, xp, yd_p), (drains[1], hn, xn, yd_n)):
        xs = [dev.row(k) for dev, k in side] + [hold.row(1)]
        for x_row in xs:
            f.via(x_row, yd, 1, 2, pad=0.29)
        f.via(x, yd, 2, 3, pad=0.29)
        f.rect("Metal2", min(xs + [x]) - 0.145, yd - 0.15, max(xs + [x]) + 0.145, yd + 0.15)

    # contact the data gates
    gates = []
    for dev in lefts + rights:
        x = dev.row(dev.ng // 2)
        gates.append((x, f.gate_bar(dev, at=x)))

    # cross-couple the hold pair on Metal2, each gate to the far spine
    y_hold = f.gate_bar(hp, at=ax - 0.75)
    f.gate_bar(hn, at=ax + 0.75)
    y1, y2 = y_hold + 0.6, y_hold + 1.15
    f.via(ax - 0.75, y_hold, 1, 2, pad=0.29)
    f.via(ax + 0.75, y_hold, 1, 2, pad=0.29)
    f.wire(2, 0.29, (ax - 0.75, y_hold), (ax - 0.75, y1), (xn, y1))
    f.wire(2, 0.29, (ax + 0.75, y_hold), (ax + 0.75, y2), (xp, y2))
    for x, y in ((xn, y1), (xp, y2)):
        f.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # place the loads beside the spines
    yr = y2 + 0.8
    f.place("rppd", xp - 0.2 - load[0], yr, w=f"{load[0]}u", l=f"{load[1]}u", b="0")
    f.place("rppd", xn + 0.2, yr, w=f"{load[0]}u", l=f"{load[1]}u", b="0")
    y_head = yr - 0.28
    for x, s in ((xp, -1), (xn, 1)):
        f.via(x + s * 0.4, y_head, 1, 2, pad=0.29)
        f.wire(2, 0.29, (x + s * 0.4, y_head), (x, y_head))
        f.rect("Via2", x - 0.095, y_head - 0.095, x + 0.095, y_head + 0.095)
    f.wire(3, 0.2, (xp, yd_p), (xp, y_head + 0.05))
    f.wire(3, 0.2, (xn, yd_n), (xn, y_head + 0.05))
    y_vdd = yr + load[1] + 0.28
    for x0 in (xp - 0.2 - load[0], xn + 0.2):
        for k in range(int(load[0] / 0.5)):
            f.via(x0 + 0.25 + 0.5 * k, y_vdd, 1, 2, pad=0.29)
    return {"ck": (mcd.row(clock[1] // 2), mch.row(clock[1] // 2), YC - 0.33), "gates": gates,
            "spines": {"p": (xp, yd_p), "n": (xn, yd_n)}, "vdd": y_vdd, "width": mch.right}


# floorplan
# Cin_p and Cin_n stack at the left around the clock channel. Latches 1 and 2 sit over the channel
# and 4 and 3 under it, so that every clock device faces one of the other phase and ck_p mirrors
# ck_n. The vhalf divider stands between latch 3 and latch 5 to keep vhalf short.
X_RCK, X_RBIAS, X_MBIAS = 22.0, 23.4, 23.3
X_LATCH, X_RIGHT = 26.0, 37.2
X_RH = 48.5
X_L5 = X_RH + 3.8
X_DELAY = X_L5 - 0.74
X_CONV = X_DELAY + 6.04
Y_CAP = 1.3  # Cin_p's MIM; 1.4 um between the two plates keeps ck_p off ck_n

# latches 1 to 4
print("prescaler: placing latches 1 to 4")
sizes = dict(clock=(12.5, 8), hold_w=8, load=(2, 6.3))
frames = {1: Frame(X_LATCH), 2: Frame(X_RIGHT), 3: Frame(X_RIGHT, flip=True), 4: Frame(X_LATCH, flip=True)}
latches = {1: latch(frames[1], left=[(6.3, 2), (6.3, 2)], right=[(8.4, 4), (8.4, 4)], **sizes),
           2: latch(frames[2], left=[(6.8, 2)], right=[(6.8, 2)], **sizes),
           3: latch(frames[3], left=[(6.3, 2), (3, 2)], right=[(8.4, 4), (8.4, 4)], **sizes),
           4: latch(frames[4], left=[(6.8, 2)], right=[(6.8, 2)], **sizes)}
x_end = X_RIGHT + latches[3]["width"]
Y_VDD = latches[1]["vdd"]

# clock channel
print("prescaler: drawing the clock channel")

# tie the substrate under the trunks
chip.place("ptap1", 25.0, -0.3, w=f"{x_end - 25.0:.2f}u", l="0.6u")
chip.place("ptap1", X_RH + 2.7, -0.3, w=f"{X_CONV + 3.0 - X_RH:.2f}u", l="0.6u")
chip.rect("Metal2", 23.1, YC + 0.1, X_CONV + 5.75, YC + 0.82)
chip.rect("Metal2", 23.1, -YC - 0.1, X_L5, -YC - 0.82)
for x in (25.4, X_LATCH + 4.68, X_RIGHT + 4.68, x_end - 0.2, X_RH + 3.1, X_CONV + 5.4):
    chip.rect("Metal2", x - 0.25, -YC - 0.1, x + 0.25, YC + 0.1)
    chip.via(x, 0, 1, 2, pad=0.29)

# run the trunks on Metal5
TRUNK = {"ck_p": 0.95, "ck_n": -0.95}
for y in TRUNK.values():
    chip.rect("Metal5", 20.0, y - 0.25, X_RIGHT + 7.6, y + 0.25)
phases = {1: ("ck_n", "ck_p"), 2: ("ck_p", "ck_n"), 3: ("ck_n", "ck_p"), 4: ("ck_p", "ck_n")}
for number, (d_phase, h_phase) in phases.items():
    f, (x_d, x_h, y_gate) = frames[number], latches[number]["ck"]
    for x, phase in ((x_d, d_phase), (x_h, h_phase)):
        y_trunk = f.sign * TRUNK[phase]
        if y_trunk > 0:
            f.via(x, y_gate, 1, 5)
            continue
        # Both rows cross the channel at the same device, so the upper row crosses left of it.
        x -= 0.6 * f.sign
        f.via(x, y_gate, 1, 4)
        f.wire(4, 0.4, (x, y_gate), (x, y_trunk))
        f.via(x, y_trunk, 4, 5)

# input capacitors and clock bias
print("prescaler: placing the input capacitors and the clock bias")
for flip in (False, True):
    f = Frame(flip=flip)
    f.place("cmim", 0.6, Y_CAP, w="20u", l="20u")
    f.place("rppd", X_RCK, 1.0, w="0.5u", l="20u", b="0")
    f.via(X_RCK + 0.25, 21.28, 1, 5)
    f.rect("Metal5", 21.0, 21.08, X_RCK + 0.45, 21.48)
chip.place("rppd", X_RBIAS, 1.0, w="0.5u", l="15.1u", b="0")
chip.via(X_RBIAS + 0.25, 16.38, 1, 2, pad=0.29)
mbias = chip.mos(X_MBIAS, -2.0, 1, 1)
chip.gate_bar(mbias, below=True)
chip.via(mbias.row(1), -1.7, 1, 2, pad=0.29)

# join vbias on Metal1
chip.rect("Metal1", X_RCK + 0.02, 0.57, X_RBIAS + 0.48, 0.87)
chip.rect("Metal1", X_RCK + 0.05, -2.46, X_RCK + 0.45, 0.87)
chip.rect("Metal1", X_RCK + 0.05, -2.46, X_MBIAS + 0.3, -2.2)
chip.rect("Metal1", X_RCK + 0.05, -0.87, mbias.row(0) + 0.08, -0.57)
chip.rect("Metal1", mbias.row(0) - 0.08, -1.0, mbias.row(0) + 0.08, -0.57)

# delay and latch 5
# Latch 5 sits under the delay, so that ad drops straight onto its clock gates.
print("prescaler: placing the delay and latch 5")
frames[5] = Frame(X_L5, flip=True)
latches[5] = latch(frames[5], clock=(6, 2), hold_w=5, load=(1, 2), left=[(6, 2)], right=[(6, 2)])
Y_MAD, Y_RAD = 5.5, 8.0
madp = chip.mos(X_DELAY, Y_MAD, 2, 2)
madn = chip.mos(X_DELAY + 3.2, Y_MAD, 2, 2)
chip.strap(madp, (0, 2), Y_MAD + 0.25, width=0.29, extend=(madn.row(2),))
chip.strap(madn, (0, 2), Y_MAD + 0.25, width=0.29)
chip.wire(2, 0.29, (madp.row(0), Y_MAD + 0.25), (madp.row(0), 2.0))
gates_delay = {"a_p": (madp.gate(0), chip.gate_bar(madp, at=madp.gate(0))),
               "a_n": (madn.gate(1), chip.gate_bar(madn, at=madn.gate(1)))}

# drop ad from each drain past its load to latch 5's clock gate
for dev, x_ck in ((madp, latches[5]["ck"][0]), (madn, latches[5]["ck"][1])):
    x_ad, y_drain = frames[5].at(x_ck, 0)[0], dev.top - 0.23
    chip.via(dev.row(1), y_drain, 1, 2, pad=0.29)
    chip.wire(2, 0.29, (dev.row(1), y_drain), (x_ad, y_drain))
    chip.via(x_ad, y_drain, 2, 3, pad=0.29)
    chip.place("rppd", x_ad - 0.5, Y_RAD, w="1u", l="9u", b="0")
    chip.via(x_ad, Y_RAD - 0.28, 1, 3)
    chip.via(x_ad, -latches[5]["ck"][2], 1, 3)
    chip.wire(3, 0.2, (x_ad, Y_RAD - 0.28), (x_ad, -latches[5]["ck"][2]))
    for dx in (-0.25, 0.25):
        chip.via(x_ad + dx, Y_RAD + 9.28, 1, 2, pad=0.29)

# output converter
print("prescaler: placing the output converter")
Y_N, Y_P = 10.5, 14.6
mcp = chip.mos(X_CONV, Y_N, 6, 2)
mcn = chip.mos(X_CONV + 1.02, Y_N, 6, 2)
mi1n = chip.mos(X_CONV + 2.7, Y_N, 3, 1)
mi2n = chip.mos(X_CONV + 4.0, Y_N, 5, 2)
mlp = chip.mos(X_CONV, Y_P, 6, 2, kind="pmos")
mln = chip.mos(X_CONV + 1.02, Y_P, 6, 2, kind="pmos")
mi1p = chip.mos(X_CONV + 2.7, Y_P, 6, 1, kind="pmos")
mi2p = chip.mos(X_CONV + 4.0, Y_P, 10, 2, kind="pmos")
chip.rect("NWell", X_CONV - 0.31, Y_P - 0.31, X_CONV + 7.04, 20.91)
chip.rect("pSD", X_CONV - 0.18, Y_P - 0.3, mi2p.right + 0.18, mi2p.top + 0.3)
chip.place("ntap1", X_CONV + 5.8, 15.0, w="1u", l="4u")

# contact and join the gates
gates_conv = {"m1_p": (mcp.gate(0) + 0.015, chip.gate_bar(mcp, below=True)),
              "m1_n": (mcn.gate(1) - 0.015, chip.gate_bar(mcn, below=True))}
chip.gate_bar(mlp, below=True)
chip.gate_bar(mln, below=True)
chip.rect("Metal1", mlp.gate(1), Y_P - 0.46, mln.gate(0), Y_P - 0.2)
chip.via(mlp.row(1), Y_P - 0.33, 1, 2, pad=0.29)
for n, p in ((mi1n, mi1p), (mi2n, mi2p)):
    chip.gate_bar(n)
    chip.gate_bar(p, below=True)
    chip.rect("GatPoly", n.gate(0) - 0.15, n.top + 0.3, n.gate(n.ng - 1) + 0.15, p.y - 0.3)
    chip.rect("Metal1", n.gate(0) - 0.13, n.top + 0.3, n.gate(n.ng - 1) + 0.13, p.y - 0.3)
chip.rect("Metal1", mcn.row(1) - 0.08, mcn.top, mcn.row(1) + 0.08, mcn.top + 0.46)
chip.rect("Metal1", mcn.row(1) - 0.08, mcn.top + 0.2, mi1n.gate(0), mcn.top + 0.46)
chip.via(mi2n.gate(0) + 0.015, Y_P - 0.55, 1, 2, pad=0.29)
chip.wire(2, 0.29, (mi1n.row(1), Y_P - 0.55), (mi2n.gate(0) + 0.015, Y_P - 0.55))

# join the drains across the rows, out on Metal3
for n, p in ((mcp, mlp), (mcn, mln), (mi1n, mi1p), (mi2n, mi2p)):
    level, pad = (3, 0.4) if n is mi2n else (2, 0.29)
    chip.via(n.row(1), n.top - 0.3, 1, level, pad=pad)
    chip.via(p.row(1), Y_P + 0.4, 1, level, pad=pad)
    chip.wire(level, 0.29, (n.row(1), n.top - 0.3), (p.row(1), Y_P + 0.4))
x_out = mi2n.row(1)
chip.via(x_out, Y_P + 0.4, 3, 4, pad=0.29)
chip.wire(4, 0.3, (x_out, Y_P + 0.4), (X_CONV + 7.0, Y_P + 0.4))

# place the tail resistor under the pair
Y_RTC = 8.24
y_source, y_vdd = Y_N + 0.25, Y_P + 2.7
chip.place("rppd", mcn.row(0) - 0.5, Y_RTC, w="1u", l="1u", b="0")
chip.via(mcn.row(0), Y_RTC + 1.28, 1, 2, pad=0.29)
chip.wire(2, 0.29, (mcn.row(0), Y_RTC + 1.28), (mcn.row(0), y_source))
chip.strap(mcp, (0, 2), y_source, extend=(mcn.row(2),))
chip.via(mcn.row(2), y_source, 1, 2, pad=0.29)

# tie the converter's sources to vss and vdd
x_vss = X_CONV + 5.6
chip.strap(mi1n, (0,), y_source, extend=(mi2n.row(2), x_vss))
chip.strap(mi2n, (0, 2), y_source)
chip.via(mcn.row(0), Y_RTC - 0.28, 1, 2, pad=0.29)
chip.wire(2, 0.29, (mcn.row(0), Y_RTC - 0.28), (x_vss, Y_RTC - 0.28), (x_vss, y_source))
chip.wire(2, 0.4, (x_vss, Y_RTC - 0.28), (x_vss, YC + 0.46))
chip.strap(mlp, (0, 2), y_vdd, width=0.45, extend=(mln.row(2), X_CONV + 6.3))
chip.strap(mln, (2,), y_vdd, width=0.45)
chip.strap(mi1p, (0,), y_vdd, width=0.45)
chip.strap(mi2p, (0, 2), y_vdd, width=0.45)
chip.via(X_CONV + 6.3, y_vdd, 1, 2, pad=0.29)

# vhalf divider
# Both 40 um resistors end at the top on vdd and vss, so that vhalf meets latch 5 at the bottom.
print("prescaler: placing the vhalf divider")
y_end = 20.28  # either end's contact head
for x in (X_RH, X_RH + 1.4):
    chip.place("rppd", x, -20.0, w="0.5u", l="40u", b="0")
x_half, y_half = frames[5].at(*latches[5]["gates"][0])
chip.rect("Metal1", X_RH + 0.02, -y_end - 0.15, x_half + 0.15, -y_end + 0.15)
chip.via(x_half, -y_end, 1, 3)
chip.via(x_half, y_half, 1, 3)
chip.wire(3, 0.29, (x_half, -y_end), (x_half, y_half))
chip.rect("Metal2", X_RH - 0.1, Y_VDD, X_RH + 0.6, y_end + 0.15)
chip.via(X_RH + 0.25, y_end, 1, 2, pad=0.29)
chip.via(X_RH + 1.65, y_end, 1, 3)
chip.via(X_RH + 1.65, YC + 0.46, 2, 3)
chip.wire(3, 0.29, (X_RH + 1.65, y_end), (X_RH + 1.65, YC + 0.46))

# latch outputs
# Tracks run on Metal4 over each row. a and b cross the channel on the spines of the latch that
# drives them and turn on Metal4 under the receiving latch's pair row.
print("prescaler: wiring the latch outputs")
TRACK = {"a_p": 7.7, "a_n": 8.7, "m1_p": 10.2, "m1_n": 11.2,
         "m2_p": -7.7, "m2_n": -8.7, "mcr_p": -10.2, "mcr_n": -11.2}
track_ends = {net: [] for net in TRACK}


def gate(number, index):
    return frames[number].at(*latches[number]["gates"][index])


def spine(number, side):
    return frames[number].at(*latches[number]["spines"][side])


def to_track(x, y, net, low=1):
    chip.via(x, y, low, 3, pad=0.29 if low == 3 else 0.4)
    chip.wire(3, 0.29, (x, y), (x, TRACK[net]))
    chip.via(x, TRACK[net], 3, 4, pad=0.29)
    track_ends[net].append(x)


def cross(number, side, y_turn, target, dx=0.0):
    """Carry a spine of latch number across the channel to a gate of the other row.

    dx first moves the line off its twin spine on Metal4, to keep the pair from coupling."""
    x, y = spine(number, side)
    if dx:
        y_out = y - 0.6 * (1 if y > 0 else -1)
        chip.wire(3, 0.2, (x, y), (x, y_out))
        chip.via(x, y_out, 3, 4, pad=0.29)
        chip.wire(4, 0.2, (x, y_out), (x + dx, y_out))
        x, y = x + dx, y_out
        chip.via(x, y, 3, 4, pad=0.29)
    xg, yg = target
    chip.wire(3, 0.2, (x, y), (x, y_turn))
    chip.via(x, y_turn, 3, 4, pad=0.29)
    chip.wire(4, 0.2, (x, y_turn), (xg, y_turn))
    chip.via(xg, y_turn, 3, 4, pad=0.29)
    chip.wire(3, 0.2, (xg, y_turn), (xg, yg))
    chip.via(xg, yg, 1, 3)


# bring gates and spines to their tracks
for net, (number, index) in {"a_p": (1, 0), "a_n": (1, 2), "m1_n": (2, 0), "m1_p": (2, 1),
                             "m2_n": (4, 0), "m2_p": (4, 1), "mcr_n": (3, 1), "mcr_p": (3, 3)}.items():
    to_track(*gate(number, index), net)
for net, point in list(gates_delay.items()) + list(gates_conv.items()):
    to_track(*point, net)
for net, (number, side) in {"a_p": (2, "p"), "a_n": (2, "n"), "m1_p": (1, "p"), "m1_n": (1, "n"),
                            "m2_p": (3, "p"), "m2_n": (3, "n"), "mcr_p": (5, "p"), "mcr_n": (5, "n")}.items():
    to_track(*spine(number, side), net, low=3)
for net, xs in track_ends.items():
    chip.wire(4, 0.2, (min(xs), TRACK[net]), (max(xs), TRACK[net]))

# carry a down to latch 3 and b up to latch 1
cross(2, "p", -3.15, gate(3, 2), dx=-0.98)
cross(2, "n", -4.5, gate(3, 0))
cross(4, "p", 3.15, gate(1, 1), dx=-0.98)
cross(4, "n", 4.5, gate(1, 3))

# supplies
# vdd runs on Metal2 rails over the loads, doubled on Metal3 and joined by a 2 um strap in the bias
# column; vss on the clock rows' Metal2 straps, doubled on Metal4 over the clock devices.
print("prescaler: drawing the supply rails")
for s in (1, -1):
    chip.rect("Metal2", 23.1, s * (Y_VDD - 0.25), X_DELAY + 4.5 if s > 0 else X_L5 + 3.15, s * (Y_VDD + 1.25))
    chip.rect("Metal3", 23.2, s * (Y_VDD - 0.25), X_RH - 0.2, s * (Y_VDD + 1.25))
    for k in range(int((X_RH - 23.8) / 0.6)):
        for y in (Y_VDD + 0.13, Y_VDD + 0.87):
            chip.via(23.6 + 0.6 * k, s * y, 2, 3, pad=0.29)
    chip.rect("Metal4", 23.1, s * 1.75, X_CONV + 5.75 if s > 0 else X_L5 + 3.6, s * 2.75)
    for x in (X_LATCH + 0.6, X_LATCH + 9.0, X_RIGHT + 0.6, X_RIGHT + 9.0, X_RH + 3.1):
        chip.via(x, s * 1.95, 2, 4)
chip.rect("Metal3", 23.2, -Y_VDD - 1.25, 25.2, Y_VDD + 1.25)
chip.rect("Metal2", X_DELAY, Y_VDD - 0.25, X_DELAY + 4.5, 17.6)
chip.rect("Metal2", X_DELAY + 4.4, 17.0, X_CONV + 0.2, 17.6)
chip.rect("Metal2", X_L5 + 0.1, -Y_VDD + 0.25, X_L5 + 3.15, -latches[5]["vdd"] + 0.35)

# ports
print("prescaler: labelling the ports")
x_mc, y_mc = gate(5, 1)
chip.via(x_mc, y_mc, 1, 3)
chip.wire(3, 0.29, (x_mc, y_mc), (x_mc, -21.7))
pin("in_p", "TopMetal1", 10.6, Y_CAP + 10.0)
pin("in_n", "TopMetal1", 10.6, -Y_CAP - 10.0)
pin("mc", "Metal3", x_mc, -21.5)
pin("out", "Metal4", X_CONV + 6.8, Y_P + 0.4)
pin("vdd", "Metal3", 24.2, Y_VDD + 0.5)
pin("vss", "Metal4", 24.2, 2.25)

out = sys.argv[1]
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
box = top.dbbox()
print(f"prescaler: wrote {out}, {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
