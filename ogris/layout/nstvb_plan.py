"""NST-VB inverter floorplan (ogris_nstvb_inv_x1/x2/x4/x8, the core of the NST-VB buffers and latch):
all-NMOS core plus a VDD1 NWell island. The columns and the island are planned here (plan()),
drawn and routed by nstvb.py.

The booster PMOS MP9/MP10 sit with source and bulk on VDD1 (> VDD), so they need an NWell of
their own, 1.8 um (NW.b1) from every VDD NWell. The neighbours' NWell band reaches 240 nm into
this cell at y >= 2430 and the flipped row above has VDD NWell down to y = 4650; an NST-VB cell
in the flipped row below puts its own island at y <= -1090. So this cell carries no NWell band
except a thin one under the VDD rail (it keeps the top N+ ring strip continuous), and the island
sits at x in [2040, W-2040], y in [1090, 2570].

Floorplan (nm; G(k) = 255 + 510 k is the contact-column grid, pitch 510 = row.GATE_PITCH, the
first column Act.b/2 + its Activ half width from the edge):

  B row, NMOS Activ 480..780 under one poly bar (940..1240) that carries A to every B gate:
      L:   VSS ny Y ny VSS ny Y ...   MN4/MN3 (2 columns per finger)
      MN8: ... b VSS b ...             under the island; b up to a Metal1 line at y 1050
      X:   VSS nx VSS nx ...           MN6; right of the island, or under it (nx on a Metal1 line)
  T row, NMOS Activ 3900..4200 (MN7: 3600..4200), gate pads below (VDD columns) or above (MN7):
      L-T: ny VDD ny                   MN5 over L (Y pad on the VDD column, straight to B's Y)
      M:   Y nx VDD nx Y ...           MN2/MN1, T-only: over the island
      MN7: A bb A ...                  gate on VDD (pad above, to the rail); A straight to a B pad
  Island (nb units [bb] MP10 [VDD1] MP9 [b], mirrored alternately, gate pads beside the Activ):
      N+ tie strip 1330..1630 (VDD1), P Activ 1960..2260, b loop Metal1 at 2515, bb Metal2 at 2110.

Per-finger widths (issue 10): the T-row devices MN1/MN2 (pull-up) and MN5 (feedback) take any
width from 300 to TW_MAX = 900 nm; their Activ grows downwards from 4200, the poly bar and its
pads with it (at 1000 nm the bar comes 170 nm from the island's gate bar, Gat.b 180). The B row
(MN3/MN4, MN6, MN8) and the island stay 300 nm: the island lies right above the B row. Width
costs no area (the row height is fixed), so the sizing study widens the T row first.

What sets the area: the island keeps 2040 nm (NW.b1 1800 + the neighbours' 240 nm NWell
overhang) from both cell edges, so no NST-VB is narrower than 4080 nm + the island (1940 nm with
one booster unit): 13 sites (31.45 um2) at x1, where the core fits under and beside the island.
Beyond two core fingers the columns set it: the core needs about 4n + nb columns of 510 nm in
each row (L, M, X, MN7), twice the ST's 2s + 2fb + 3 in its single row pair. Other island
places were considered: next to the VSS rail it would have to stay 1800 nm below the
neighbours' NWell band (y >= 2440), leaving 640 nm, less than an island needs (about 1480); at a
cell edge the neighbour's NWell is 240 nm away. So the island stays in the middle band, centred.

Every column connects by a straight Metal1 vertical (same net in B and T) or by a Metal1 stub to
a Metal2 bus: ny 2520, Y 2930, nx 3340; VDD1 Metal2 1480 from the VDD1 track (x = 240) to the
tie; bb Metal2 2110 from the island to MN7.
"""
from .. import tech
from .row import CH, COL_HALF, EDGE, GATE_PITCH, M1W, NY0, PAD_H, PIN_TRACK_MARGIN, STRIP

R = tech.RULES
H = tech.ROW_H
SITE = tech.SITE_W
W0 = 300                                  # per-finger width of the B row and the island (MN7: 2 * W0)
BAR_GAP = 160                             # Activ to the poly bar that carries its gate pads

# y levels
BY0 = NY0                                 # 480: B row Activ, the row template's NMOS Activ bottom
BY1 = BY0 + W0                            # 780
BBAR = BY1 + BAR_GAP                      # 940: B poly bar (A), pads at BBAR + PAD_H / 2
BPADY = BBAR + PAD_H // 2                 # 1090
TY1 = 4200                                # T row Activ top; a 300 nm run starts at TY0
TY0 = TY1 - W0                            # 3900
T7Y0 = TY1 - 2 * W0                       # 3600: MN7 Activ bottom (600 wide)
TW_MAX = 900                              # widest T-row finger: at 1000 nm the T bar comes 170 nm from the
                                          # island gate bar (Gat.b 180) and its pads 165 nm from the b loop (M1.b)


def tbar(w):
    """Bottom of the poly bar under a T run of Activ width w (300 nm: 3440)."""
    return TY1 - w - BAR_GAP - PAD_H


T7BAR = TY1 + BAR_GAP                     # 4360: MN7 bar above
T7PADY = T7BAR + PAD_H // 2               # 4510
# thin top NWell band: the flipped row above has VDD NWell down to y = 4650 anyway (its band
# reaches NW.e past the top N+ strip), so this band adds no VDD NWell closer to the island
NWTOP_Y = H - STRIP // 2 - R["NW_e"]      # 4650

# island
IY0 = 1090
TIE_Y0 = IY0 + R["NW_e"]                  # 1330
TIE_Y1 = TIE_Y0 + STRIP                   # 1630
Y_TIE = (TIE_Y0 + TIE_Y1) // 2            # 1480
PA_Y0 = TIE_Y1 + R["pSD_i"] + R["pSD_d1"]  # 1960
PA_Y1 = PA_Y0 + W0                        # 2260
Y_C = (PA_Y0 + PA_Y1) // 2                # 2110
IY1 = PA_Y1 + R["NW_c"]                   # 2570
PBAR0 = PA_Y1 + R["Gat_c"]                # 2440: island gate bar
PBAR1 = IY1                               # 2570
Y_LOOP = Y_C + 405                        # 2515: b loop (Metal1)
UNIT_A = 2 * COL_HALF + 2 * GATE_PITCH    # 1320: one unit's P Activ
UNIT_GAP = 2 * (R["Cnt_e"] + CH)          # 440: Activ gap around a shared pad
PAD_OFF = R["Cnt_e"] + CH                 # 220: pad centre to Activ edge
XPAD0 = R["NW_c"] - PAD_OFF               # 90: the island's left gate pad (b), right of its left edge

# buses (Metal2 centre lines) and low Metal1 lines
Y_NY, Y_Y, Y_NX = 2520, 2930, 3340
Y_BB, Y_VDD1 = Y_C, Y_TIE
Y_LO = 1050                               # b_lo / nx_lo Metal1 lines under the island
LO_HALF = M1W // 2                        # 80: their half width, and the b loop's

# x clearances
ISLAND_EDGE = R["NW_b1"] + R["NW_e"]      # 2040: island to a cell edge (a neighbour's NWell reaches NW.e in)
T_EDGE = R["NW_e"] + R["NW_d"]            # 550: T-row (N+) Activ to the right edge, NW.d from that NWell
LO_CLEAR = LO_HALF + R["M1_b"] + M1W // 2  # 340: a rising column to the end of the b_lo line
PIN_WIDEN = 105                           # a pin's Metal1 widens at most this much towards its track
PIN_REACH = PIN_WIDEN + M1W // 2 - PIN_TRACK_MARGIN  # 165: a pin column this near a track reaches it (see _route)
KEEP_L, KEEP_R = 275, 300                 # middle-band verticals (via pads incl.) clear of the island Metal1


def G(k):
    return EDGE + COL_HALF + GATE_PITCH * k


def island_width(nb):
    return 2 * R["NW_c"] + nb * UNIT_A + (nb - 1) * UNIT_GAP


def plan(n, nb, wu=W0, w5=W0):
    """The column plan of an NST-VB core of n fingers, nb booster fingers, T-row widths wu, w5."""
    return _place(_base_plan(n, nb, wu, w5))


# ----------------------------------------------------------------------------------------------
# column plan
# ----------------------------------------------------------------------------------------------

class Plan:
    """Nets of the B and T columns on the grid G(k), the gates between them, the island position."""

    def __init__(self, n, nb, wu=W0, w5=W0):
        self.n, self.nb = n, nb
        self.wu, self.w5 = wu, w5   # T-row finger widths: MN1/MN2 (pull-up, M) and MN5 (feedback, L-T)
        self.tw = {}         # k -> T Activ width of the run holding column k (not MN7)
        self.B = {}          # k -> net of the B column
        self.bgates = set()  # k: a B gate (net A) between columns k and k+1
        self.Bpad = set()    # k: an A pad on the B bar
        self.T = {}          # k -> net of the T column
        self.tgates = {}     # k -> (gate net, kind) between T columns k and k+1; kind below | mn7
        self.Tpad = {}       # k -> net of a gate pad below a T VDD column
        self.IL = self.W = None
        self.nx_lo = None    # (first X nx column under the island, exit column)


def _base_plan(n, nb, wu=W0, w5=W0):
    p = Plan(n, nb, wu, w5)
    # L: B VSS ny Y ny VSS ..., T MN5 groups ny VDD ny over ny Y ny
    for k in range(2 * n + 1):
        p.B[k] = ("VSS", "ny", "Y", "ny")[k % 4]
        if k < 2 * n:
            p.bgates.add(k)
    for f in range(0, n, 2):
        base = 2 * f
        grp = [base + 1, base + 2] + ([base + 3] if f + 1 < n else [])
        for k in grp:
            p.T[k] = "VDD" if k % 4 == 2 else "ny"
            p.tw[k] = w5
        p.Tpad[base + 2] = "Y"
        for k in grp[:-1]:
            p.tgates[k] = ("Y", "below")
    kL = 2 * n
    # MN8 under the island: b VSS b ..., sharing L's last VSS when n is even
    k = kL if n % 2 == 0 else kL + 1
    p.B[k] = "VSS" if n % 2 == 0 else "b"
    first_b = n % 2 == 1
    for i in range(nb):
        p.bgates.add(k)
        k += 1
        # alternate b / VSS starting from the first column's net
        p.B[k] = ("b", "VSS")[i % 2] if not first_b else ("VSS", "b")[i % 2]
    p.k8 = [kk for kk in range(kL if n % 2 == 0 else kL + 1, k + 1)]
    p.kB_end = k
    # M: MN2/MN1, T only: Y nx VDD nx Y nx VDD ...
    m0 = kL if n % 2 == 0 else kL + 1
    p.m = list(range(m0, m0 + 2 * n + 1))
    for i, kk in enumerate(p.m):
        p.T[kk] = ("Y", "nx", "VDD", "nx")[i % 4]
        p.tw[kk] = wu
        if i < 2 * n:
            p.tgates[kk] = ("b", "below")
        if i % 4 == 2:
            p.Tpad[kk] = "b"
    return p


def _place(p):
    """Island, X (MN6) and MN7: the smallest width that satisfies the column rules."""
    n, nb = p.n, p.nb
    iw = island_width(nb)
    kL = 2 * n
    last_vert = kL - 1 if n % 2 == 0 else kL     # L's last straight vertical
    il_min = max(ISLAND_EDGE, G(last_vert) + KEEP_L)
    b_cols = [k for k in p.k8 if p.B[k] == "b"]
    m_end = p.m[-1]
    best = None
    for IL in range(il_min, il_min + 2500, 10):
        IR = IL + iw
        ko0, ko1 = IL - KEEP_L, IR + KEEP_R

        def inko(k):
            return ko0 < G(k) < ko1
        # the b_lo line (left island pad .. MN8's b columns) crosses no other rising B column
        lo_span = (min([G(k) for k in b_cols] + [IL + XPAD0]), max([G(k) for k in b_cols] + [IL + XPAD0]))
        if any(lo_span[0] - LO_CLEAR < G(k) < lo_span[1] + LO_CLEAR and net not in ("VSS", "b")
               for k, net in p.B.items()):
            continue
        # M's b pads must find the loop: at least one VDD column of M inside the loop span
        loop_hi = max(island_cols(IL, nb, "b"))
        if not any(IL + XPAD0 <= G(k) <= loop_hi for k in p.m if p.T[k] == "VDD"):
            continue
        # M's signal columns: stubs are fine anywhere; L's verticals are outside by il_min
        x_start = p.kB_end if p.B[p.kB_end] == "VSS" else p.kB_end + 1
        for x0 in range(x_start, x_start + 3 * n + 12):
            B = dict(p.B)
            xks = list(range(x0, x0 + n + 1))
            for i, kk in enumerate(xks):
                B[kk] = ("VSS", "nx")[i % 2]
            nx_cols = [kk for kk in xks if B[kk] == "nx"]
            nx_in = [kk for kk in nx_cols if inko(kk)]
            nx_out = [kk for kk in nx_cols if not inko(kk)]
            if any(p.T.get(kk) not in (None, "nx") for kk in nx_out):
                continue
            if any(G(kk) < ko0 for kk in nx_cols):
                continue
            nx_lo = None
            if nx_in:
                # under the island: a Metal1 line at Y_LO to an exit column right of the keep-out
                ke = None
                for kk in range(max(nx_in) + 1, max(nx_in) + 14):
                    if inko(kk):
                        if B.get(kk) not in (None, "VSS"):
                            break
                        continue
                    if B.get(kk) in (None, "nx") and p.T.get(kk) in (None, "nx"):
                        ke = kk
                    break
                if ke is None:
                    continue
                if G(min(nx_in)) - (G(max(b_cols)) if b_cols else 0) < 2 * LO_HALF + R["M1_b"] + 20:
                    continue
                nx_lo = (min(nx_in), ke)
            q_first = m_end + 1
            for q0 in range(q_first, q_first + 3 * n + 14):
                qks = list(range(q0, q0 + nb + 1))
                if any(inko(kk) or B.get(kk) not in (None, "VSS") or p.T.get(kk) is not None
                       for kk in qks):
                    continue
                if nx_lo and any(nx_lo[0] <= kk <= nx_lo[1] for kk in qks):
                    continue
                # the A pin (_route) needs an A column within PIN_REACH of a routing track
                if not any(abs(G(kk) - round(G(kk) / SITE) * SITE) <= PIN_REACH for kk in qks[::2]):
                    continue
                t_last = max(qks[-1], m_end)
                b_last = max(xks[-1], p.kB_end)
                W = max(G(t_last) + COL_HALF + T_EDGE, G(b_last) + COL_HALF + EDGE, IR + ISLAND_EDGE)
                sites = -(-W // SITE)
                key = (sites, abs((IL + IR) / 2 - sites * SITE / 2))
                if best is None or key < best[0]:
                    best = (key, IL, xks, qks, nx_lo, B)
                break
    if best is None:
        raise RuntimeError(f"ogris_nstvb_inv_x{n}: no floorplan found")
    (sites, _), IL, xks, qks, nx_lo, B = best
    p.IL, p.W, p.B, p.xks, p.qks, p.nx_lo = IL, sites * SITE, B, xks, qks, nx_lo
    loop_hi = max(island_cols(IL, nb, "b"))
    for k in [k for k, net in p.Tpad.items() if net == "b"]:
        if not IL + XPAD0 <= G(k) <= loop_hi:     # only pads over the b loop; the poly bar joins the rest
            del p.Tpad[k]
    for kk in xks[:-1]:
        p.bgates.add(kk)
    for i, kk in enumerate(qks):
        p.T[kk] = ("A", "bb")[i % 2]
        if i % 2 == 0:
            p.Bpad.add(kk)
        if i < nb:
            p.tgates[kk] = ("VDD", "mn7")
    return p


# ----------------------------------------------------------------------------------------------
# island geometry
# ----------------------------------------------------------------------------------------------

def units(IL, nb):
    """The nb booster units of an island whose NWell starts at IL, [(Activ left, [(x, net) of its
    three columns])] (every other unit mirrored), and the gate pads between and beside them [(x, net)]."""
    A0 = IL + R["NW_c"]
    out = []
    for u in range(nb):
        a = A0 + u * (UNIT_A + UNIT_GAP)
        xs = [a + COL_HALF + i * GATE_PITCH for i in range(3)]
        nets = ("bb", "VDD1", "b") if u % 2 == 0 else ("b", "VDD1", "bb")
        out.append((a, list(zip(xs, nets))))
    pads = [(A0 - PAD_OFF + j * (UNIT_A + UNIT_GAP), ("b", "bb")[j % 2]) for j in range(nb + 1)]
    return out, pads


def island_cols(IL, nb, net):
    """x of the island's columns and pads on net (b: they join on the b loop; bb: on the bb bus)."""
    us, pads = units(IL, nb)
    return [x for _, cols in us for x, n in cols if n == net] + [x for x, n in pads if n == net]
