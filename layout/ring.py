# ==============================================================================
# ring.py  drawn ring, injection switch and slope control
# ==============================================================================
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "hvtp": (78, 44), "urpm": (79, 20), "rpm": (86, 20),
    "lilab": (67, 5), "m1lab": (68, 5), "m2lab": (69, 5), "m3lab": (70, 5),
    "m4lab": (71, 5), "m1pin": (68, 16), "m2pin": (69, 16), "m3pin": (70, 16),
    "m4pin": (71, 16),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def text(self, layer, net, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    def port(self, metal, net, x, y):
        self.text(metal + "lab", net, x, y)
        self.box(metal + "pin", x - 0.07, y - 0.07, x + 0.07, y + 0.07)


class View:
    """A row's own frame: y counts from its tap strip towards the channel."""

    def __init__(self, drawing, y0, up):
        self.drawing, self.y0, self.up = drawing, y0, up

    def y(self, local):
        return self.y0 + local if self.up else self.y0 - local

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, x0, self.y(y0), x1, self.y(y1))


# ------------------------------------------------------------------------------
# Rule values (um)
# ------------------------------------------------------------------------------

STRIP    = 0.29    # source/drain strip: licon 0.17 with 0.06 to diff edge and gate
CUT      = 0.17
CUT_STEP = 0.34
TAP_H    = 0.41    # licon 0.17 with the tap's 0.12 end enclosure
TAP_GAP  = 0.30    # tap to diffusion, both implants 0.125 over
ENDCAP   = 0.13
HEAD_GAP = 0.30    # diffusion edge to gate head poly
PAD_W    = 0.26    # met1/met2 around via1: 0.055 and 0.085 enclosures
PAD_H    = 0.32
LINK_Y   = 0.58    # li links between stacked devices, 0.17 above the tap's li
PITCH    = 0.40    # met2 columns: 0.26 wide, 0.14 apart
TRACK    = 0.50    # met1 tracks, 0.24 apart


def contact_pad(view, x, y):
    """mcon, met1 and via1 centred at (x, y) on a vertical li strip."""
    view.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    view.box("m1", x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)
    view.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    view.box("m2", x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)


# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------

def mos(view, x, top, w, l, nf, drain, gate, source, rail, head_at=None, flip=False, joined=()):
    """Fingers stand on the row's tap side and reach `top`; the gate bar and
    head lie beyond `top`. Strips on the rail run to the tap in li, strips on a
    joined net run down to the link row, and the others end on a via1 pad.
    Returns the columns (x, local y of the pad, net), the right end and the
    link points (x, net)."""
    columns, links = [], []
    bottom = top - w
    strips = [x + i * (STRIP + l) for i in range(nf + 1)]
    right = strips[-1] + STRIP
    view.box("diff", x, bottom, right, top)

    cuts = []
    y = bottom + 0.06
    while y + CUT <= top - 0.06 + 1e-9:
        cuts.append(y)
        y += CUT_STEP

    # fingers and gate bar
    gate_x = head_at if head_at is not None else right + HEAD_GAP + 0.135
    for strip in strips[:-1]:
        view.box("poly", strip + STRIP, bottom - ENDCAP, strip + STRIP + l, top + ENDCAP + 0.2)
    view.box("poly", strips[0] + STRIP, top + ENDCAP, gate_x + 0.135, top + ENDCAP + 0.2)

    # gate head
    view.box("poly", gate_x - 0.135, top + ENDCAP, gate_x + 0.135, top + ENDCAP + 0.33)
    view.box("licon", gate_x - 0.085, top + 0.21, gate_x + 0.085, top + 0.38)
    view.box("npc", gate_x - 0.185, top + 0.11, gate_x + 0.185, top + 0.48)
    view.box("li", gate_x - 0.085, top + 0.125, gate_x + 0.085, top + 0.465)
    if gate == rail:
        view.box("li", strips[-1] + 0.06, cuts[-1], gate_x + 0.085, top + 0.465)
    else:
        contact_pad(view, gate_x, top + 0.295)
        columns.append((gate_x, top + 0.295, gate))

    # source and drain strips
    for index, strip in enumerate(strips):
        net = source if (index % 2 == 0) != flip else drain
        for cut in cuts:
            view.box("licon", strip + 0.06, cut, strip + 0.23, cut + CUT)
        li_top = cuts[-1] + CUT + 0.08
        if net == rail:
            view.box("li", strip + 0.06, 0.04, strip + 0.23, li_top)
        elif net in joined:
            view.box("li", strip + 0.06, LINK_Y, strip + 0.23, li_top)
            links.append((strip + 0.145, net))
        else:
            view.box("li", strip + 0.06, cuts[0] - 0.08, strip + 0.23, li_top)
            pad_y = min(top - 0.215, li_top - 0.085)
            contact_pad(view, strip + 0.145, pad_y)
            columns.append((strip + 0.145, pad_y, net))
    return columns, gate_x + 0.185, links


def tap_strip(view, x0, x1):
    view.box("tap", x0, 0, x1, TAP_H)
    view.box("li", x0, 0.04, x1, TAP_H - 0.04)
    x = x0 + 0.12
    while x + CUT <= x1 - 0.12 + 1e-9:
        view.box("licon", x, 0.12, x + CUT, 0.29)
        x += CUT_STEP
    x = x0 + 0.12
    while x + CUT <= x1 - 0.12 + 1e-9:
        view.box("mcon", x, 0.12, x + CUT, 0.29)
        x += 0.38


# ------------------------------------------------------------------------------
# res_xhigh_po, w 0.35
# ------------------------------------------------------------------------------

BAR        = 0.35   # device width
BAR_SPACE  = 0.48   # the kit generator's res_spacing
HEAD       = 2.08   # poly beyond the body, 2.16 of xpc less the 0.08 under polyres
SLOT       = 2.0    # licon slot 0.19 x 2.0 (licon.1c)
CUT_WIDTH  = 0.19
CUT_MARGIN = 0.08   # poly and li around the slot (li.5)
URPM_END   = 0.2    # rpm.3
URPM_SIDE  = 0.46   # urpm.1a, Magic regrows urpm to 1.27 around every bar
PSDM_OVER  = 0.11
NPC_OVER   = 0.095


# Keep other poly, diffusion and taps 0.42 um outside the box and other urpm
# 0.84 um away, because Magic checks them against urpm regrown over every bar.
def xhigh(d, x, y, length, pieces):
    units = round(length / GRID)
    bodies = [(units // pieces + (index < units % pieces)) * GRID for index in range(pieces)]
    tallest = max(bodies)
    width = pieces * BAR + (pieces - 1) * BAR_SPACE
    height = tallest + 2 * HEAD

    # implants over the whole snake
    x0, y0 = x + URPM_SIDE, y + URPM_END
    d.box("urpm", x, y, x0 + width + URPM_SIDE, y0 + height + URPM_END)
    d.box("psdm", x0 - PSDM_OVER, y0 - PSDM_OVER, x0 + width + PSDM_OVER, y0 + height + PSDM_OVER)
    d.box("npc", x0 - NPC_OVER, y0 - NPC_OVER, x0 + width + NPC_OVER, y0 + height + NPC_OVER)

    # bars with their contact heads
    heads = []
    for index, body in enumerate(bodies):
        left = snap(x0 + index * (BAR + BAR_SPACE))
        low, high = y0 + HEAD, snap(y0 + HEAD + body)
        d.box("poly", left, y0, left + BAR, high + HEAD)
        d.box("polyres", left, low, left + BAR, high)
        centre = left + BAR / 2
        for start, step in ((low, -1), (high, 1)):
            d.box("licon", centre - CUT_WIDTH / 2, start, centre + CUT_WIDTH / 2, start + step * SLOT)
        heads.append((left, low, high))

    # li over every head, and links joining the bars top, bottom, top
    for index, (left, low, high) in enumerate(heads):
        d.box("li", left, low - SLOT - CUT_MARGIN, left + BAR, low + CUT_MARGIN)
        d.box("li", left, high - CUT_MARGIN, left + BAR, high + SLOT + CUT_MARGIN)
        if index + 1 < pieces:
            after, _, later = heads[index + 1]
            if index % 2:
                d.box("li", left, low - SLOT - CUT_MARGIN, after + BAR, low + CUT_MARGIN)
            else:
                d.box("li", left, min(high, later) - CUT_MARGIN, after + BAR, max(high, later) + SLOT + CUT_MARGIN)

    # end pads on met1
    left, low, high = heads[0]
    first = resistor_pad(d, left + BAR / 2, low, -1)
    left, low, high = heads[-1]
    last = resistor_pad(d, left + BAR / 2, high, 1) if pieces % 2 else resistor_pad(d, left + BAR / 2, low, -1)
    return {"a": first, "b": last, "box": (x, y, snap(x0 + width + URPM_SIDE), snap(y0 + height + URPM_END))}


def resistor_pad(d, centre, start, step):
    for index in range(6):
        near = start + step * (0.01 + index * 0.36)
        d.box("mcon", centre - 0.085, near, centre + 0.085, near + step * 0.17)
    d.box("m1", centre - BAR / 2, start - step * CUT_MARGIN, centre + BAR / 2, start + step * (SLOT + CUT_MARGIN))
    return snap(centre), snap(start + step * SLOT / 2)


# ------------------------------------------------------------------------------
# cap_mim_m3_1
# ------------------------------------------------------------------------------

CAPM_M3      = 0.14   # capm.3
CAPM_VIA3    = 0.14   # capm.4
VIA_SIZE     = 0.2    # via2.1a, via3.1
VIA_PITCH    = 0.4    # via2.2, via3.2
CAPM_VIA2    = 0.14   # capm.8 plus via2.4, as Magic measures it
M3_VIA2      = 0.085  # via2.5
M4_VIA3      = 0.065  # m4.3
LONE_M3      = 1.34   # capm.11, capm.2b_a: met3 not on the plate
STACK        = 0.5    # met3 and met4 pads, m3.6 and m4.4a area


# Other met3 must stay 1.2 um off the plate (capm.2b), so the top plate comes
# down from a met4 tail 1.34 um away from the capm. Caps whose bottoms share a
# net may merge their plates instead.
def mim(d, x, y, side, tail="left"):
    reach = STACK + LONE_M3
    capm_x = x + (reach if tail == "left" else CAPM_M3)
    capm_y = y + (reach if tail == "down" else CAPM_M3)
    right = capm_x + side + CAPM_VIA2 + VIA_SIZE + M3_VIA2
    middle_x, middle_y = snap(capm_x + side / 2), snap(capm_y + side / 2)

    # plates
    d.box("capm", capm_x, capm_y, capm_x + side, capm_y + side)
    d.box("m3", capm_x - CAPM_M3, capm_y - CAPM_M3, right, capm_y + side + CAPM_M3)

    # top plate contacts
    count = int((side - 2 * CAPM_VIA3 + VIA_PITCH - VIA_SIZE) / VIA_PITCH + 1e-6)
    margin = snap((side - count * VIA_PITCH + VIA_PITCH - VIA_SIZE) / 2 - GRID / 2)
    for row in range(count):
        for column in range(count):
            vx, vy = capm_x + margin + column * VIA_PITCH, capm_y + margin + row * VIA_PITCH
            d.box("via3", vx, vy, vx + VIA_SIZE, vy + VIA_SIZE)
    span = margin + (count - 1) * VIA_PITCH + VIA_SIZE + M4_VIA3
    d.box("m4", capm_x + margin - M4_VIA3, capm_y + margin - M4_VIA3, capm_x + span, capm_y + span)

    # top plate tail on met4 to its own stack, clear of the plate's met3
    stack_x, stack_y = {
        "left": (x + STACK / 2, middle_y),
        "down": (middle_x, y + STACK / 2),
        "up":   (middle_x, capm_y + side + LONE_M3 + STACK / 2),
    }[tail]
    d.box("m4", stack_x - STACK / 2, stack_y - STACK / 2, middle_x + STACK / 2, middle_y + STACK / 2)
    top = via_down(d, stack_x, stack_y, "m4")

    # bottom plate stack beside the capm
    bottom = snap(right - M3_VIA2 - VIA_SIZE / 2), middle_y
    via_down(d, *bottom, "m3")
    high = stack_y + STACK / 2 if tail == "up" else capm_y + side + CAPM_M3
    return {"top": (middle_x, middle_y), "top_m2": top, "bottom": bottom, "bottom_m2": bottom,
            "box": (x, y, snap(right), snap(high))}


def via_down(d, x, y, metal):
    half = VIA_SIZE / 2
    if metal == "m4":
        d.box("m4", x - STACK / 2, y - STACK / 2, x + STACK / 2, y + STACK / 2)
        d.box("via3", x - half, y - half, x + half, y + half)
        d.box("m3", x - STACK / 2, y - STACK / 2, x + STACK / 2, y + STACK / 2)
    d.box("via2", x - half, y - half, x + half, y + half)
    d.box("m2", x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)  # via2.4a both ways
    return snap(x), snap(y)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# name, w per finger, l, fingers, drain, gate, source (, drain on the left)
RING_N = [("XN%d" % k, 1.5, 0.2, 2, "N%d" % (k % 5 + 1), "N%d" % k, "VSS") for k in range(1, 6)]

# The switch and its gate driver come first, next to the ring, to keep GATE
# and GHOLD short. Stacked devices stand side by side, mirrored where needed,
# and their inner nets are joined by li links instead of tracks.
JOINED = {"STACK", "SA1", "SA2", "SB1", "SB2", "WE1", "WE2"}
LOGIC_N = [
    ("XNI",  0.7,  0.15, 1, "N1",      "GATE",    "N2",    False),
    ("XGD2", 1.0,  0.15, 1, "GATE",    "GHB",     "VSS",   False),
    ("XGI2", 0.84, 0.15, 1, "GHB",     "GHOLD",   "VSS",   False),
    ("XGN",  1.5,  1.0,  5, "GHOLD",   "NREF",    "VSS",   False),
    ("XNG2", 1.5,  0.15, 1, "STACK",   "INJ_EN",  "VSS",   False),
    ("XNG1", 1.5,  0.15, 1, "PULSEB",  "PULSE",   "STACK", False),
    ("XWE3", 0.42, 0.15, 1, "WE2",     "N5",      "VSS",   False),
    ("XWE2", 0.42, 0.15, 1, "WE1",     "N2",      "WE2",   False),
    ("XWE1", 0.42, 0.15, 1, "WIN",     "EXPIRED", "WE1",   False),
    ("XSA3", 1.0,  1.0,  1, "SA2",     "BNA",     "VSS",   False),
    ("XSA2", 0.5,  0.15, 1, "SA1",     "WIN",     "SA2",   False),
    ("XSA1", 0.42, 0.15, 1, "N4",      "N1",      "SA1",   False),
    ("XSB1", 0.42, 0.15, 1, "N3",      "N4",      "SB1",   True),
    ("XSB2", 0.5,  0.15, 1, "SB1",     "WIN",     "SB2",   True),
    ("XSB3", 1.0,  1.0,  1, "SB2",     "BNB",     "VSS",   True),
    ("XWI2", 0.42, 0.15, 1, "EXPIRED", "WHOLD",   "VSS",   False),
    ("XWN",  1.0,  1.0,  2, "WHOLD",   "NREF",    "VSS",   False),
    ("XKA",  0.5,  1.0,  1, "BNA",     "BNA",     "VSS",   False),
    ("XKB",  0.5,  1.0,  1, "BNB",     "BNB",     "VSS",   False),
    ("XDA",  0.5,  1.0,  1, "BPA",     "VREF",    "TAIL",  False),
    ("XDB",  0.5,  1.0,  1, "BPB",     "VC3",     "TAIL",  False),
    ("XNT",  1.0,  1.0,  1, "TAIL",    "NREF",    "VSS",   False),
    ("XNR",  1.0,  1.0,  1, "NREF",    "NREF",    "VSS",   False),
]
LOGIC_P = [
    ("XGD1", 1.0,  0.15, 2, "GATE",    "GHB",     "VDD"),
    ("XGI1", 1.68, 0.15, 1, "GHB",     "GHOLD",   "VDD"),
    ("XPG1", 1.5,  0.15, 1, "PULSEB",  "PULSE",   "VDD"),
    ("XPG2", 1.5,  0.15, 1, "PULSEB",  "INJ_EN",  "VDD"),
    ("XGP",  3.0,  0.15, 1, "GHOLD",   "PULSEB",  "VDD"),
    ("XWP",  3.0,  0.15, 1, "WHOLD",   "PULSEB",  "VDD"),
    ("XWS",  1.0,  0.15, 1, "WIN",     "PULSEB",  "VDD"),
    ("XWI1", 0.42, 0.15, 1, "EXPIRED", "WHOLD",   "VDD"),
    ("XLA",  0.5,  1.0,  1, "BPA",     "BPA",     "VDD"),
    ("XLB",  0.5,  1.0,  1, "BPB",     "BPB",     "VDD"),
    ("XMA",  0.5,  1.0,  1, "BNA",     "BPA",     "VDD"),
    ("XMB",  0.5,  1.0,  1, "BNB",     "BPB",     "VDD"),
]

# The ring's own p row stands right above its five tracks, so its columns are
# short. Neighbouring ring tracks are 72 degrees apart in phase, never opposite.
RING_NETS = ["N1", "N3", "N5", "N2", "N4"]

# Nets of the n row alone lie low, so that p columns can pass above them.
# Above them, switching nets alternate with quiet ones, which shield them.
# The capacitors' nets and VSS lie high enough to pass over the ring's p row.
TRACKS = ["TAIL", "VREF", "GATE", "VC3", "WIN", "NREF", "PULSE", "INJ_EN", "EXPIRED", "BPA",
          "GHB", "BNA", "PULSEB", "BNB", "GHOLD", "BPB", "WHOLD", "VDD", "VSS"]
RING_PITCH = 0.90  # wider than the others, less coupling between stages

N_TOP    = TAP_H + TAP_GAP + 1.5
P_TOP    = TAP_H + TAP_GAP + 3.0
ROW_EDGE = 0.48    # npc of the gate heads beyond the fingers
GAP      = 0.10    # head npc to the next diffusion
STAGE    = 2.40
WELL_GAP = 2.40    # nwell.2a: 1.27 between the VREG and VDD wells


# ------------------------------------------------------------------------------
# Placement and wiring
# ------------------------------------------------------------------------------

def clear(n_columns, p_columns, track_y):
    """An n column runs up to its track and a p column down to its own, so two
    of them may share an x where the n track lies below the p track."""
    for x, _, net in n_columns:
        for px, _, pnet in p_columns:
            apart = abs(px - x)
            if apart >= PITCH + 0.01 or (pnet == net and apart < 0.001):
                continue
            if pnet == net or track_y[net] + 0.47 > track_y[pnet]:
                return False
    return True


def draw(name="ring"):
    drawing = Drawing(name)
    channel_bottom = N_TOP + ROW_EDGE + 0.30
    track_y = {net: channel_bottom + 0.13 + RING_PITCH * i for i, net in enumerate(RING_NETS)}
    ring_top = track_y[RING_NETS[-1]] + 0.13 + 0.30 + P_TOP + ROW_EDGE
    base = track_y[RING_NETS[-1]] + RING_PITCH
    track_y.update({net: base + TRACK * i for i, net in enumerate(TRACKS)})
    channel_top = track_y[TRACKS[-1]] + 0.13 + 0.30
    top_edge = channel_top + P_TOP + ROW_EDGE
    nrow = View(drawing, 0.0, True)
    ringrow = View(drawing, ring_top, False)
    prow = View(drawing, top_edge, False)
    n_columns, p_columns, ring_columns = [], [], []

    # ring: dummies, five stages, dummies
    x = 0.5
    end = mos(ringrow, x, P_TOP, 3.0, 0.35, 1, "VREG", "VREG", "VREG", "VREG")[1]
    mos(nrow, x + 0.15, N_TOP, 1.5, 0.2, 1, "VSS", "VSS", "VSS", "VSS")
    first = end + GAP
    for k in range(5):
        px = first + k * STAGE
        name_n, w, l, nf, drain, gate, source = RING_N[k]
        columns = mos(ringrow, px, P_TOP, 3.0, 0.35, 2, drain, gate, "VREG", "VREG")[0]
        ring_columns += columns
        columns = mos(nrow, px + 0.15, N_TOP, w, l, nf, drain, gate, source, "VSS",
                      head_at=columns[0][0])[0]
        n_columns += columns
    px = first + 5 * STAGE
    ring_end = mos(ringrow, px, P_TOP, 3.0, 0.35, 1, "VREG", "VREG", "VREG", "VREG")[1]
    mos(nrow, px + 0.15, N_TOP, 1.5, 0.2, 1, "VSS", "VSS", "VSS", "VSS")
    nrow.box("lvtn", 0.3, N_TOP - 1.5 - 0.32, ring_end + 0.2, N_TOP + 0.55)
    ringrow.box("lvtn", 0.3, P_TOP - 3.0 - 0.32, ring_end + 0.2, P_TOP + 0.55)

    # n row beside the ring
    x = ring_end + 0.8
    links = {}
    for name_n, w, l, nf, drain, gate, source, flip in LOGIC_N:
        columns, end, joins = mos(nrow, x, N_TOP, w, l, nf, drain, gate, source, "VSS",
                                  flip=flip, joined=JOINED)
        n_columns += columns
        for link_x, net in joins:
            links.setdefault(net, []).append(link_x)
        x = end + GAP
    for net, xs in links.items():
        nrow.box("li", min(xs) - 0.085, LINK_Y, max(xs) + 0.085, LINK_Y + 0.17)
    n_end = x

    # p row in its own well, each device near the n devices on its nets and
    # its columns clear of theirs
    placed = []
    well_start = ring_end + WELL_GAP
    targets = []
    for device in LOGIC_P:
        nets = set(device[4:7]) - {"VDD"}
        near = [x for x, _, net in n_columns if net in nets]
        targets.append((max(well_start, min(near) - 1.0), device))
    for target, (name_p, w, l, nf, drain, gate, source) in sorted(targets):
        x = target
        for attempt in range(400):
            trial = Drawing("trial")
            columns, end, _ = mos(View(trial, top_edge, False), x, P_TOP, w, l, nf, drain, gate, source, "VDD")
            free = all(end + GAP <= left or x >= right + GAP for left, right in placed)
            if free and clear(n_columns, columns, track_y):
                break
            x += 0.05
        else:
            raise RuntimeError("no clear place for %s" % name_p)
        columns, end, _ = mos(prow, x, P_TOP, w, l, nf, drain, gate, source, "VDD")
        p_columns += columns
        placed.append((x, end))
    p_start = min(left for left, _ in placed)
    x = max(right for _, right in placed) + GAP
    p_end = x
    row_end = max(n_end, p_end) + 0.5

    # taps, implants, wells and straps
    tap_strip(nrow, 0.0, row_end)
    nrow.box("psdm", -0.125, -0.125, row_end + 0.125, TAP_H + 0.125)
    nrow.box("nsdm", 0.375, N_TOP - 1.5 - 0.125, row_end - 0.375, N_TOP + 0.125)
    nrow.box("m1", 0.0, -0.8, row_end, TAP_H - 0.04)
    # psdm 0.125 beyond the row's first diffusion (psd.5a)
    for x0, x1, first_diff, net, view in ((0.0, ring_end + 0.1, 0.5, "VREG", ringrow),
                                          (p_start - 0.4, row_end, p_start, "VDD", prow)):
        tap_strip(view, x0, x1)
        view.box("nsdm", x0 - 0.125, -0.125, x1 + 0.125, TAP_H + 0.125)
        view.box("psdm", first_diff - 0.125, P_TOP - 3.0 - 0.125, x1 - 0.375, P_TOP + 0.125)
        view.box("nwell", x0 - 0.3, -0.3, x1 + 0.3, P_TOP + 0.2)
        view.box("m1", x0, -0.8, x1, TAP_H - 0.04)
        drawing.port("m1", net, (x0 + x1) / 2, view.y(-0.4))
    drawing.port("m1", "VSS", row_end / 2, nrow.y(-0.4))

    # capacitors above the ring's p row, on one VSS plate; their tracks run
    # over the ring to them
    spans = {}
    caps = (("BNB", 2.2), ("BNA", 2.2), ("WHOLD", 1))
    x = ring_end - sum(side + 0.84 for _, side in caps) + 0.84 - 0.6
    low = ring_top + 1.3
    if min(track_y[net] for net in ("BNA", "BNB", "WHOLD", "VSS")) < ring_top + 1.1:
        raise RuntimeError("a capacitor track would cross the ring's VREG strap")
    plates = []
    for net, side in caps:
        cap = mim(drawing, x, low, side, tail="down")
        plates.append(cap["box"])
        top_x, top_y = cap["top_m2"]
        drawing.box("m2", top_x - PAD_W / 2, min(top_y, track_y[net] - 0.16),
                    top_x + PAD_W / 2, max(top_y, track_y[net] + 0.16))
        drawing.box("via", top_x - 0.075, track_y[net] - 0.075, top_x + 0.075, track_y[net] + 0.075)
        spans.setdefault(net, []).append(top_x)
        x += side + 0.84
    for (x0, y0, x1, y1), (after, _, _, high) in zip(plates, plates[1:]):
        drawing.box("m3", x1 - 0.3, low + 1.7, after + 0.3, max(y1, high))
    vss_x, vss_y = cap["bottom_m2"]
    drawing.box("m2", vss_x - PAD_W / 2, vss_y, vss_x + PAD_W / 2, track_y["VSS"] + 0.16)
    drawing.box("via", vss_x - 0.075, track_y["VSS"] - 0.075, vss_x + 0.075, track_y["VSS"] + 0.075)
    spans["VSS"] = [vss_x]

    # resistors beyond the rows, pads at the foot
    x = row_end + 0.6
    for length, pieces, net_a, net_b in ((32, 2, "VDD", "NREF"), (60, 4, "VDD", "VREF"),
                                         (60, 4, "VREF", "VSS")):
        resistor = xhigh(drawing, x, -0.8, length, pieces)
        for key, net in (("a", net_a), ("b", net_b)):
            pad_x, pad_y = resistor[key]
            drawing.box("m2", pad_x - PAD_W / 2, pad_y - 0.16, pad_x + PAD_W / 2, track_y[net] + 0.16)
            drawing.box("via", pad_x - 0.075, pad_y - 0.075, pad_x + 0.075, pad_y + 0.075)
            drawing.box("via", pad_x - 0.075, track_y[net] - 0.075, pad_x + 0.075, track_y[net] + 0.075)
            spans.setdefault(net, []).append(pad_x)
        x = resistor["box"][2] + 0.84

    # columns up and down to the tracks
    for columns, view in ((n_columns, nrow), (p_columns, prow), (ring_columns, ringrow)):
        for x, pad_y, net in columns:
            y = track_y[net]
            drawing.box("m2", x - PAD_W / 2, view.y(pad_y), x + PAD_W / 2,
                        y - 0.16 if view.up is False else y + 0.16)
            drawing.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            spans.setdefault(net, []).append(x)

    # rails reach the channel at the row end
    for net, view, x in (("VSS", nrow, row_end - 0.3), ("VDD", prow, row_end - 0.8)):
        drawing.box("m2", x - PAD_W / 2, view.y(0.0), x + PAD_W / 2,
                    track_y[net] + (0.16 if view.up else -0.16))
        drawing.box("via", x - 0.075, view.y(0.2) - 0.075, x + 0.075, view.y(0.2) + 0.075)
        drawing.box("via", x - 0.075, track_y[net] - 0.075, x + 0.075, track_y[net] + 0.075)
        spans[net].append(x)

    # ring tracks of equal length
    ring_span = [x for net in RING_NETS for x in spans[net]]
    for net in RING_NETS:
        spans[net] = [min(ring_span), max(ring_span)]
    for net, xs in spans.items():
        y = track_y[net]
        drawing.box("m1", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)
        if net in ("N1", "N2", "N3", "N4", "N5", "PULSE", "INJ_EN", "VC3"):
            drawing.port("m1", net, min(xs), y)
    return drawing


if __name__ == "__main__":
    drawing = draw()
    drawing.layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds")
