# ==============================================================================
# agoring_array.py        Ring array core drawn with klayout.db
# ==============================================================================
import math
import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes (spice/agoring_stage, agoring_ring, agoring_outbuf)
# ------------------------------------------------------------------------------
STAGE_PULLUP_W     = 0.42
STAGE_PULLUP_L     = 1.6
STAGE_SWITCH_W     = 0.42
STAGE_SWITCH_L     = 0.15
STAGE_STARVE_W     = 0.42
STAGE_STARVE_L     = 0.5
STAGE_LOAD         = None          # node MIM (w, l), None while the stage has none
NAND_W             = 0.42
NAND_L             = 0.15
INV_W              = 0.42
INV_L              = 0.15
BUF_FIRST_P_W      = 0.42
BUF_FIRST_N_W      = 0.42
BUF_FIRST_L        = 0.15
BUF_LAST_P_W       = 1.68
BUF_LAST_P_L       = 0.3
BUF_LAST_P_FINGERS = 2             # keeps the PMOS row at 0.84
BUF_LAST_N_W       = 0.42
BUF_LAST_N_L       = 0.15

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Rows run bottom to top with a dummy row at each end. Columns run stage 1 to 5,
# then NAND and inverter, then the buffer, so the one long wire of a ring is
# the tap back to stage 1, which the unstarved inverter drives. The starved
# nodes keep only their short hops to the next column.
RING_ORDER         = [0, 4, 1, 5, 2, 6, 3, 7]
STAGES             = 5
OUTPUT             = "build/gds/agoring_array.gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
    "met1.pin": (68, 16), "met1.label": (68, 5),
    "met2.pin": (69, 16), "met2.label": (69, 5),
}

# ------------------------------------------------------------------------------
# Row heights
# ------------------------------------------------------------------------------
# Every row is the same stack from the vss rail up to the ring rail. NMOS sit
# on one bottom line and PMOS on another, so wider buffer devices only push
# the upper lines up.
WN_MAX     = max(STAGE_SWITCH_W, NAND_W, INV_W, BUF_FIRST_N_W, BUF_LAST_N_W)
WP_MAX     = max(STAGE_PULLUP_W, NAND_W, INV_W, BUF_FIRST_P_W, BUF_LAST_P_W / BUF_LAST_P_FINGERS)
PTAP       = (0.06, 0.40)
WIRE_Y     = (0.54, 0.80)                  # tap wire, buffer output
NMOS_Y     = 0.78
GATE_A     = NMOS_Y + WN_MAX + 0.30
ENABLE_Y   = (GATE_A + 0.32, GATE_A + 0.50)
GATE_B     = GATE_A + 0.63
PMOS_Y     = GATE_B + 0.325
PLATE_TOP  = STAGE_LOAD[1] + 0.28 if STAGE_LOAD else 0.0
NODE_Y     = max(PMOS_Y + 0.35, PLATE_TOP + 1.265 + 0.25)
NTAP_LOW   = max(PMOS_Y + WP_MAX + 0.27, NODE_Y + 0.30)
NTAP       = (NTAP_LOW, NTAP_LOW + 0.34)
NWELL_Y    = (PMOS_Y - 0.18, NTAP[1] + 0.18)
ROW_PITCH  = NWELL_Y[1] + 0.2
if STAGE_LOAD:
    ROW_PITCH = max(ROW_PITCH, NODE_Y + 0.25 + 1.255)
ROW_PITCH  = round(math.ceil(ROW_PITCH / 0.05 - 1e-6) * 0.05, 3)

# ------------------------------------------------------------------------------
# Column widths
# ------------------------------------------------------------------------------
assert STAGE_SWITCH_W == STAGE_STARVE_W, "switch and starving device share a strip"
FOOT        = 0.28
SWITCH_X    = 0.285 + STAGE_STARVE_L + FOOT
OUT_X       = SWITCH_X + STAGE_SWITCH_L + 0.055
STAGE_PITCH = max(2.2, round(STAGE_PULLUP_L + 0.9, 3))
HEAD_X      = STAGES * STAGE_PITCH
BUF_X       = HEAD_X + 2.6
LAST_X      = 2.35 + max(0.0, BUF_LAST_P_L - BUF_LAST_N_L)
SUPPLY_PMOS = (BUF_X + LAST_X + BUF_LAST_N_L - BUF_LAST_P_L,
               BUF_X + LAST_X + BUF_LAST_N_L - BUF_LAST_P_L + 0.57
               + BUF_LAST_P_FINGERS * BUF_LAST_P_L + (BUF_LAST_P_FINGERS - 1) * 0.28)
LAST_END    = max(BUF_X + LAST_X + BUF_LAST_N_L + 0.57, SUPPLY_PMOS[1])
LEFT_X      = OUT_X + 0.085 - STAGE_PITCH
VRING_BUS   = (LEFT_X - 1.15, LEFT_X - 0.55)
VSS_BUS     = (VRING_BUS[0] - 0.9, VRING_BUS[0] - 0.3)
EDGE_LEFT   = VSS_BUS[0] - 0.3
VDD_BUS     = (LAST_END + 0.5, LAST_END + 1.1)
EDGE_RIGHT  = VDD_BUS[1] + 0.3
STRAP_Y     = (-1.0, -0.6)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("agoring_array")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layer, text, x, y, half=0.07):
    box(layer + ".pin", x - half, y - half, x + half, y + half)
    for purpose in (".pin", ".label"):
        top.shapes(index[layer + purpose]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def contact_count(width):
    return max(1, int((width - 0.08 - 0.17) / 0.34 + 1e-6) + 1)


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------
class Row:
    def __init__(self, y, dummy):
        self.y = y
        self.dummy = dummy

    def rect(self, layer, x0, y0, x1, y1):
        box(layer, x0, self.y + y0, x1, self.y + y1)

    def cut_column(self, x, y0, width):
        """licons of one diffusion contact, centred in the device width"""
        count = contact_count(width)
        span = count * 0.17 + (count - 1) * 0.17
        bottom = y0 + (width - span) / 2
        for k in range(count):
            self.rect("licon", x, bottom + k * 0.34, x + 0.17, bottom + k * 0.34 + 0.17)
        return bottom, bottom + span

    def device(self, x0, y0, width, pieces):
        """one diffusion strip; pieces are ('c',), ('c', region), ('g', length) or ('f', length)"""
        x = x0
        contacts, gates = [], []
        for number, piece in enumerate(pieces):
            if piece[0] == "c" and number == 0:
                contacts.append((x + 0.06, self.cut_column(x + 0.06, y0, width)))
                x += 0.285
            elif piece[0] == "c" and number == len(pieces) - 1:
                contacts.append((x + 0.055, self.cut_column(x + 0.055, y0, width)))
                x += 0.285
            elif piece[0] == "c":
                region = piece[1] if len(piece) > 1 else 0.28
                cx = x + (region - 0.17) / 2
                contacts.append((cx, self.cut_column(cx, y0, width)))
                x += region
            elif piece[0] == "g":
                gates.append((x, x + piece[1]))
                self.rect("poly", x, y0 - 0.13, x + piece[1], y0 + width + 0.13)
                x += piece[1]
            else:
                contacts.append((x + (piece[1] - 0.17) / 2, None))
                x += piece[1]
        self.rect("diff", x0, y0, x, y0 + width)
        return contacts, gates, x

    def strip(self, contact, y0, y1):
        """li over a contact column, stretched from y0 to y1"""
        x, span = contact
        low, high = (span[0] - 0.08, span[1] + 0.08) if span else (y0, y1)
        self.rect("li", x, min(y0, low), x + 0.17, max(y1, high))

    def gate_pad(self, gate, yc, x_right=None):
        """poly contact on a gate; x_right pulls the cut left of the gate"""
        if x_right is None:
            xc = (gate[0] + gate[1]) / 2
            half = max(gate[1] - gate[0], 0.33) / 2
            self.rect("poly", xc - half, yc - 0.165, xc + half, yc + 0.165)
        else:
            xc = x_right - 0.085
            self.rect("poly", xc - 0.165, yc - 0.165, gate[1], yc + 0.165)
        self.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.rect("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
        self.rect("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        return xc

    def mcon(self, xc, yc, pad=True):
        self.rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        if pad:
            self.rect("met1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)

    def via(self, xc, yc, pad=True):
        self.rect("via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
        if pad:
            self.rect("met1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
            self.rect("met2", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)

    def node_stack(self, xc, yc):
        """li up to the met3 island that the MIM top plate lands on"""
        self.mcon(xc, yc)
        self.via(xc, yc)
        self.rect("via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
        self.rect("met3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)
        self.rect("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)

    def tie_down(self, xc, y_top):
        """dummy only: li from a node down to the vss rail"""
        self.rect("li", xc - 0.085, PTAP[0], xc + 0.085, y_top)


# ------------------------------------------------------------------------------
# Stage column
# ------------------------------------------------------------------------------
def draw_stage(row, x0):
    ncontacts, ngates, _ = row.device(
        x0, NMOS_Y, STAGE_STARVE_W,
        [("c",), ("g", STAGE_STARVE_L), ("f", FOOT), ("g", STAGE_SWITCH_L), ("c",)])
    vss_cut, foot, out_cut = ncontacts
    starve, switch = ngates
    pu_x = switch[1] - STAGE_PULLUP_L - 0.285
    pcontacts, _, _ = row.device(
        pu_x, PMOS_Y, STAGE_PULLUP_W, [("c",), ("g", STAGE_PULLUP_L), ("c",)])
    ring_cut, pout_cut = pcontacts

    # gates
    row.rect("poly", switch[0], NMOS_Y + STAGE_SWITCH_W, switch[1], PMOS_Y - 0.13)
    row.rect("poly", starve[0], NMOS_Y + STAGE_STARVE_W, starve[1], GATE_A)
    bias_x = row.gate_pad(starve, GATE_A)
    in_x = row.gate_pad(switch, GATE_B, x_right=out_cut[0] - 0.17)
    row.rect("poly", in_x - 0.165, GATE_B, switch[1], PMOS_Y - 0.13)

    # rails and output node
    row.strip(vss_cut, PTAP[0], NMOS_Y)
    row.strip(ring_cut, PMOS_Y + STAGE_PULLUP_W, NTAP[1])
    out_c = out_cut[0] + 0.085
    row.strip(out_cut, PMOS_Y, PMOS_Y)
    row.strip(pout_cut, PMOS_Y, PMOS_Y)

    # input from the stage to the left
    row.rect("li", out_c - 0.085 - STAGE_PITCH, GATE_B - 0.085, in_x + 0.085, GATE_B + 0.085)

    # bias pad
    row.rect("li", bias_x - 0.18, GATE_A - 0.085, bias_x + 0.18, GATE_A + 0.085)
    if row.dummy:
        row.tie_down(bias_x, GATE_A)
        row.rect("licon", foot[0], NMOS_Y + (STAGE_STARVE_W - 0.17) / 2,
                 foot[0] + 0.17, NMOS_Y + (STAGE_STARVE_W + 0.17) / 2)
        row.tie_down(foot[0] + 0.085, NMOS_Y + STAGE_STARVE_W / 2 + 0.165)
        row.tie_down(out_c, NMOS_Y + 0.1)
    else:
        row.mcon(bias_x, GATE_A)
        row.via(bias_x, GATE_A, pad=False)

    # node load
    if not STAGE_LOAD:
        return bias_x, out_c
    load_w, load_l = STAGE_LOAD
    row.strip(out_cut, NODE_Y, NODE_Y + 0.085)
    row.node_stack(out_c, NODE_Y)
    plate_x = out_c + 0.165 - load_w
    row.rect("capm", plate_x, 0.14, plate_x + load_w, 0.14 + load_l)
    row.rect("met4", plate_x, 0.14, plate_x + load_w, 0.14 + load_l)
    row.rect("met4", out_c - 0.165, 0.14, out_c + 0.165, NODE_Y + 0.165)
    across = int((load_w - 0.28 + 0.2) / 0.4)
    up = int((load_l - 0.28 + 0.2) / 0.4)
    margin_x = (load_w - across * 0.4 + 0.2) / 2
    margin_y = (load_l - up * 0.4 + 0.2) / 2
    for i in range(across):
        for j in range(up):
            vx = plate_x + margin_x + i * 0.4
            vy = 0.14 + margin_y + j * 0.4
            row.rect("via3", vx, vy, vx + 0.2, vy + 0.2)
    return bias_x, out_c


# ------------------------------------------------------------------------------
# NAND and plain inverter column
# ------------------------------------------------------------------------------
def draw_head(row, x0):
    ncontacts, ngates, _ = row.device(
        x0, NMOS_Y, NAND_W, [("c",), ("g", NAND_L), ("f", 0.45), ("g", NAND_L), ("c",)])
    vss_cut, nand_node, loop_cut = ncontacts
    enable, back = ngates
    pcontacts, _, _ = row.device(
        x0, PMOS_Y, NAND_W, [("c",), ("g", NAND_L), ("c", 0.45), ("g", NAND_L), ("c",)])
    loop_left, ring_cut, loop_right = pcontacts
    for gate in (enable, back):
        row.rect("poly", gate[0], NMOS_Y + NAND_W, gate[1], PMOS_Y - 0.13)

    # enable and loop-back gates
    enable_x = row.gate_pad(enable, GATE_A)
    back_x = row.gate_pad(back, GATE_B, x_right=loop_cut[0] - 0.17)
    row.rect("li", enable_x - 0.18, GATE_A - 0.085, enable_x + 0.18, GATE_A + 0.085)
    row.rect("li", x0 - STAGE_PITCH + OUT_X, GATE_B - 0.085, back_x + 0.085, GATE_B + 0.085)

    # NAND output
    row.strip(vss_cut, PTAP[0], NMOS_Y)
    row.strip(ring_cut, PMOS_Y + NAND_W, NTAP[1])
    row.strip(loop_cut, PMOS_Y, PMOS_Y)
    row.strip(loop_right, PMOS_Y, PMOS_Y)
    lx = loop_left[0]
    row.rect("li", lx, PMOS_Y + NAND_W / 2 - 0.2, lx + 0.17, PMOS_Y + NAND_W / 2 + 0.2)
    ymid = PMOS_Y + NAND_W / 2
    row.mcon(lx + 0.085, ymid, pad=False)
    row.mcon(loop_right[0] + 0.085, ymid, pad=False)
    row.rect("met1", lx - 0.06, ymid - 0.115, loop_right[0] + 0.23, ymid + 0.115)

    # plain inverter
    ix = x0 + 1.59
    ncontacts, ngates, _ = row.device(ix, NMOS_Y, INV_W, [("c",), ("g", INV_L), ("c",)])
    inv_vss, inv_out = ncontacts
    pcontacts, _, _ = row.device(ix, PMOS_Y, INV_W, [("c",), ("g", INV_L), ("c",)])
    inv_ring, inv_pout = pcontacts
    gate = ngates[0]
    row.rect("poly", gate[0], NMOS_Y + INV_W, gate[1], PMOS_Y - 0.13)
    inv_in = row.gate_pad(gate, GATE_B, x_right=inv_out[0] - 0.17)
    row.rect("poly", inv_in - 0.165, GATE_B, gate[1], PMOS_Y - 0.13)
    row.rect("li", loop_cut[0], GATE_B - 0.085, inv_in + 0.085, GATE_B + 0.085)
    row.strip(inv_vss, PTAP[0], NMOS_Y)
    row.strip(inv_ring, PMOS_Y + INV_W, NTAP[1])
    tap_x = inv_out[0] + 0.085
    wire_c = (WIRE_Y[0] + WIRE_Y[1]) / 2
    row.strip(inv_out, wire_c - 0.085, PMOS_Y)
    row.strip(inv_pout, PMOS_Y, PMOS_Y)

    if row.dummy:
        row.rect("li", enable_x - 0.18, GATE_A - 0.085, loop_cut[0] + 0.17, GATE_A + 0.085)
        row.rect("licon", nand_node[0], NMOS_Y + (NAND_W - 0.17) / 2,
                 nand_node[0] + 0.17, NMOS_Y + (NAND_W + 0.17) / 2)
        row.tie_down(nand_node[0] + 0.085, NMOS_Y + NAND_W / 2 + 0.165)
        row.tie_down(loop_cut[0] + 0.085, NMOS_Y + 0.1)
        row.tie_down(tap_x, NMOS_Y + 0.1)
    row.mcon(enable_x, GATE_A)
    row.rect("met1", enable_x - 0.16, GATE_A, enable_x + 0.16, ENABLE_Y[1])
    row.mcon(tap_x, wire_c, pad=False)
    return enable_x, tap_x


# ------------------------------------------------------------------------------
# Output buffer column
# ------------------------------------------------------------------------------
def draw_buffer(row, x0, tap_x):
    # first inverter, on vring
    ncontacts, ngates, first_end = row.device(
        x0, NMOS_Y, BUF_FIRST_N_W, [("c",), ("g", BUF_FIRST_L), ("c",)])
    pcontacts, _, _ = row.device(x0, PMOS_Y, BUF_FIRST_P_W, [("c",), ("g", BUF_FIRST_L), ("c",)])
    gate = ngates[0]
    mid_cut = ncontacts[1]
    row.rect("poly", gate[0], NMOS_Y + BUF_FIRST_N_W, gate[1], PMOS_Y - 0.13)
    first_in = row.gate_pad(gate, GATE_B, x_right=mid_cut[0] - 0.17)
    row.rect("poly", first_in - 0.165, GATE_B, gate[1], PMOS_Y - 0.13)
    row.strip(ncontacts[0], PTAP[0], NMOS_Y)
    row.strip(pcontacts[0], PMOS_Y + BUF_FIRST_P_W, NTAP[1])
    row.strip(mid_cut, PMOS_Y, PMOS_Y)
    row.strip(pcontacts[1], PMOS_Y, PMOS_Y)
    row.rect("li", tap_x - 0.085, GATE_B - 0.085, first_in + 0.085, GATE_B + 0.085)

    # second inverter, on vdd
    ncontacts, ngates, _ = row.device(
        x0 + LAST_X, NMOS_Y, BUF_LAST_N_W, [("c",), ("g", BUF_LAST_N_L), ("c",)])
    gate = ngates[0]
    out_cut = ncontacts[1]
    pieces = [("c",), ("g", BUF_LAST_P_L)] * BUF_LAST_P_FINGERS + [("c",)]
    pcontacts, pgates, _ = row.device(
        SUPPLY_PMOS[0], PMOS_Y, BUF_LAST_P_W / BUF_LAST_P_FINGERS, pieces)
    row.rect("poly", gate[0], NMOS_Y + BUF_LAST_N_W, gate[1], PMOS_Y - 0.13)
    last_in = row.gate_pad(gate, GATE_B, x_right=out_cut[0] - 0.17)
    row.rect("poly", last_in - 0.165, GATE_B, gate[1], PMOS_Y - 0.13)
    row.rect("poly", pgates[0][0], PMOS_Y - 0.28, pgates[-1][1], PMOS_Y - 0.13)
    row.strip(ncontacts[0], PTAP[0], NMOS_Y)
    for number, contact in enumerate(pcontacts):
        if number % 2:
            row.strip(contact, PMOS_Y, PMOS_Y)
        else:
            row.strip(contact, PMOS_Y + BUF_LAST_P_W / BUF_LAST_P_FINGERS, NTAP[1])
    row.rect("li", mid_cut[0], GATE_B - 0.085, last_in + 0.085, GATE_B + 0.085)

    # output track
    wire_c = (WIRE_Y[0] + WIRE_Y[1]) / 2
    row.strip(out_cut, wire_c - 0.085, PMOS_Y)
    out_x = out_cut[0] + 0.085
    if row.dummy:
        row.tie_down(mid_cut[0] + 0.085, NMOS_Y + 0.1)
        row.tie_down(out_x, NMOS_Y + 0.1)
    row.mcon(out_x, wire_c, pad=False)
    row.rect("met1", out_x - 0.145, WIRE_Y[0], EDGE_RIGHT, WIRE_Y[1])
    return first_end


# ------------------------------------------------------------------------------
# Rails, wells and implants of one row
# ------------------------------------------------------------------------------
def tap_strip(row, x0, x1, ylow, yhigh, implant):
    row.rect("tap", x0, ylow, x1, yhigh)
    row.rect(implant, x0 - 0.125, ylow - 0.125, x1 + 0.125, yhigh + 0.125)
    row.rect("li", x0, ylow, x1, yhigh)
    x = x0 + 0.15
    while x + 0.17 <= x1 - 0.15:
        row.rect("licon", x, ylow + 0.085, x + 0.17, ylow + 0.255)
        row.rect("mcon", x, ylow + 0.085, x + 0.17, ylow + 0.255)
        x += 0.5


# A dummy row ties every node, its nwell and its top rail to vss, so each of
# its devices has all terminals on one net and LVS drops it. Its metal is the
# same as a ring row's, so rings 0 and 7 see the same neighbours as the rest.
def draw_row(y, ring):
    row = Row(y, ring is None)
    for k in range(STAGES):
        draw_stage(row, k * STAGE_PITCH)
    enable_x, tap_x = draw_head(row, HEAD_X)
    first_end = draw_buffer(row, BUF_X, tap_x)
    last_end = LAST_END
    pmos_left = STAGE_SWITCH_L + SWITCH_X - STAGE_PULLUP_L - 0.285

    # wells and implants
    ring_well = (pmos_left - 0.18, first_end + 0.18)
    supply_well = (SUPPLY_PMOS[0] - 0.18, SUPPLY_PMOS[1] + 0.18)
    for x0, x1 in (ring_well, supply_well):
        row.rect("nwell", x0, NWELL_Y[0], x1, NWELL_Y[1])
    row.rect("nsdm", 0 - 0.125, NMOS_Y - 0.125, last_end + 0.125, NMOS_Y + WN_MAX + 0.125)
    row.rect("psdm", pmos_left - 0.125, PMOS_Y - 0.125, last_end + 0.125, NTAP[0] - 0.125)

    # rails
    tap_strip(row, LEFT_X - 0.3, last_end, PTAP[0], PTAP[1], "psdm")
    row.rect("met1", VSS_BUS[0], PTAP[0], last_end, PTAP[1])
    tap_strip(row, pmos_left, first_end, NTAP[0], NTAP[1], "nsdm")
    tap_strip(row, SUPPLY_PMOS[0], SUPPLY_PMOS[1], NTAP[0], NTAP[1], "nsdm")
    if row.dummy:
        row.rect("li", first_end, NTAP[0], SUPPLY_PMOS[0], NTAP[1])
        row.rect("met1", VSS_BUS[0], NTAP[0], last_end, NTAP[1])
    else:
        row.rect("met1", VSS_BUS[0], NTAP[0], first_end, NTAP[1])
        row.rect("met1", SUPPLY_PMOS[0], NTAP[0], VDD_BUS[1], NTAP[1])

    # rail vias to the buses
    for bus, rail in ((VSS_BUS, PTAP), (VSS_BUS if row.dummy else VRING_BUS, NTAP)):
        for xc in ((bus[0] + bus[1]) / 2 - 0.16, (bus[0] + bus[1]) / 2 + 0.16):
            row.via(xc, (rail[0] + rail[1]) / 2, pad=False)
    if not row.dummy:
        for xc in ((VDD_BUS[0] + VDD_BUS[1]) / 2 - 0.16, (VDD_BUS[0] + VDD_BUS[1]) / 2 + 0.16):
            row.via(xc, (NTAP[0] + NTAP[1]) / 2, pad=False)

    # MIM bottom plates, joined to the vss bus
    if STAGE_LOAD:
        row.rect("met3", VSS_BUS[0], 0.0, (STAGES - 1) * STAGE_PITCH + OUT_X + 0.39, PLATE_TOP)
        for yc in (0.3, 0.98):
            row.rect("via2", VSS_BUS[0] + 0.2, yc - 0.1, VSS_BUS[0] + 0.4, yc + 0.1)

    # landing of the tap wire at stage 1
    land_x = LEFT_X
    row.rect("li", land_x - 0.085, GATE_B - 0.085, land_x + 0.085, NODE_Y + 0.085)
    if row.dummy:
        row.tie_down(land_x, GATE_B)
    wire_c = (WIRE_Y[0] + WIRE_Y[1]) / 2
    row.mcon(land_x, NODE_Y)
    row.via(land_x, NODE_Y)
    row.via(land_x, wire_c, pad=False)
    row.rect("met2", land_x - 0.185, wire_c - 0.185, land_x + 0.185, NODE_Y + 0.185)
    row.rect("met1", land_x - 0.16, WIRE_Y[0], tap_x + 0.145, WIRE_Y[1])

    # enable track
    row.rect("met1", EDGE_LEFT, ENABLE_Y[0], enable_x + 0.16, ENABLE_Y[1])
    if row.dummy:
        return
    label("met1", "en%d" % ring, EDGE_LEFT + 0.1, y + (ENABLE_Y[0] + ENABLE_Y[1]) / 2)
    label("met1", "out%d" % ring, EDGE_RIGHT - 0.1, y + (WIRE_Y[0] + WIRE_Y[1]) / 2)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
rows = [None] + RING_ORDER + [None]
for number, ring in enumerate(rows):
    draw_row(number * ROW_PITCH, ring)
height = len(rows) * ROW_PITCH

# buses and bias comb
bias_x = 0.285 + STAGE_STARVE_L / 2
for bus in (VSS_BUS, VRING_BUS):
    box("met2", bus[0], PTAP[0], bus[1], height - ROW_PITCH + NTAP[1])
box("met2", VDD_BUS[0], ROW_PITCH, VDD_BUS[1], height - 2 * ROW_PITCH + NTAP[1])
for k in range(STAGES):
    xc = k * STAGE_PITCH + bias_x
    box("met2", xc - 0.15, STRAP_Y[0], xc + 0.15, height - ROW_PITCH + NTAP[1])
box("met2", bias_x - 0.15, STRAP_Y[0], (STAGES - 1) * STAGE_PITCH + bias_x + 0.15, STRAP_Y[1])

# ports
label("met2", "vbias", bias_x + STAGE_PITCH / 2, (STRAP_Y[0] + STRAP_Y[1]) / 2)
label("met2", "vss", (VSS_BUS[0] + VSS_BUS[1]) / 2, height / 2)
label("met2", "vring", (VRING_BUS[0] + VRING_BUS[1]) / 2, height / 2)
label("met2", "vdd", (VDD_BUS[0] + VDD_BUS[1]) / 2, height / 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print("%s  %.2f x %.2f um" % (OUTPUT, bounds.width(), bounds.height()))
