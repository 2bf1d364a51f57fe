"""NST-VB inverter floorplan (ogris_nstvb_inv_x1/x2/x4/x8, the core of the NST-VB buffers and latch):
all-NMOS core inside a P+ guard ring, plus a VDD1 NWell island inside its own N+ ring. The columns
and the island are planned here (plan()), drawn and routed by nstvb.py.

Guard rings. The island interrupts the row template's mid strips, so the cell closes its
neighbours' rings at both edges and carries its own:
  edge pieces  at each edge a P+ leg from the VSS rail strip up to the P+ mid strip level and a
               P+ stub at that level (1900..2200) from the edge inwards, joining a neighbour's P+
               mid strip to VSS; an N+ leg from the N+ mid strip level (2680..2980) up to the VDD
               rail strip in a VDD NWell piece (x < LEG_NW), joining a neighbour's N+ mid strip
               to VDD. Both legs are Act.a wide and part of their rail strip's Activ (contacted at
               every site), so every point of them lies within 2.5 um of a rail contact.
  P+ loop      the VSS rail strip, the edge legs and stubs, a P+ side NW.f inside the N+ leg's
               NWell (SIDE_X) up to the top strip (TOP_Y0..TOP_Y1, NW.f below the VDD NWell that
               the flipped row above brings down to y 4650): every NMOS of the cell lies in its
               hole. The top strip takes VSS contacts where a Metal1 line from the VSS rail fits
               (nstvb.py, top_contacts).
  N+ loop      around the booster PMOS in the island (VDD1), contacted at its bottom right corner
               and in rungs between units (every RUNG_EVERY units); no poly crosses it.

Floorplan (nm; G(k) = X0 + 510 k is the contact-column grid, pitch 510 = row.GATE_PITCH):

  B row, NMOS Activ 480..780 under poly bars (940..1240) that carry A to every B gate:
      L:   VSS ny Y ny VSS ny Y ny VSS ...   MN4/MN3 (2 columns per finger)
      MN8: ... b VSS b ...                   right of L; b on a Metal1 line at Y_LO to the island
      X:   VSS nx VSS nx ...                 MN6, right of the island (no NMOS under it)
  T row, NMOS Activ up to TY1 = 3930, gate bars below:
      L-T: ny VDD ny                         MN5 over L (Y pad on the VDD column, straight to B's Y)
      M:   Y nx VDD nx Y ...                 MN2/MN1, over the island (b pads straight to its loop)
      MN7: A bb A ...                        gate on VDD (pad beside the run, Metal1 to the rail);
                                             A straight to a B pad
  Island (900..2640): NWell, N+ ring (Act.a), booster units [bb] MP10 [VDD1] MP9 [b] mirrored
      alternately, gate bars Gat.d above the Activ to pads beside it, b loop (Metal1) above.

Why there: the island keeps NW.b1 from every VDD NWell: the edge legs' NWell (LEG_NW), the
neighbours' (240 nm past the edge), the row above (y >= 4650: island top <= 2850) and a flipped
NST-VB below (its island mirrored: island bottom >= 900). Its height (1740: NW.e, ring, pSD.d1,
pSD.i, Activ, pSD.i, pSD.d1, ring, NW.e) leaves no room for a B-row device under it (that needs
its bottom at 1090), but the T row's 900 nm devices fit above it (NW.d: top <= 2720).

Every column connects by a straight Metal1 vertical (same net in B and T) or by a Metal1 stub to
a Metal2 bus: VDD1 1150 (from the VDD1 track at x = 240), bb 1770 (island to MN7), ny 2180,
Y 2600, nx 3010, A 3420; the top strip's VSS strap 3830 (its contacts over M's gaps to those
over a VSS line from the rail).
"""
from .. import tech
from .row import (CH, COL_HALF, GATE_PITCH, M1W, NSTRIP_Y, NW_Y, NY0, PAD_H, PIN_TRACK_MARGIN, PSTRIP_Y,
                  STRIP)

R = tech.RULES
H = tech.ROW_H
SITE = tech.SITE_W
W0 = 300                                  # per-finger width of the B row and the island (MN7: 2 * W0)
BAR_GAP = 160                             # Activ to the poly bar that carries its gate pads

# ---- guard-ring frame (x measured from the left edge; the right edge mirrors it) -------------
NWTOP_Y = H - STRIP // 2 - R["NW_e"]      # 4650: the thin VDD band (and the flipped row above's NWell)
TOP_Y1 = NWTOP_Y - R["NW_f"]              # 4410: P+ top strip, NW.f below that NWell
TOP_Y0 = TOP_Y1 - R["Act_a"]              # 4260
TOP_WIDE = TOP_Y1 - STRIP                 # 4110: the top strip widened under a contact
TOP_CY = TOP_Y1 - STRIP // 2              # 4260: its contact centre
P_LEG_PSD = (R["pSD_b"] + 1) // 2         # 155: the P+ leg's pSD from the edge (two legs abut, as tap legs)
P_LEG_X0 = P_LEG_PSD + R["pSD_c1"]        # 185: P+ leg Activ
P_LEG_X1 = P_LEG_X0 + R["Act_a"]          # 335
N_LEG_X0 = R["Act_b"] // 2                # 105: N+ leg Activ (Act.b/2 from the edge)
N_LEG_X1 = N_LEG_X0 + R["Act_a"]          # 255
LEG_NW = N_LEG_X1 + R["NW_e"]             # 495: the leg's NWell
SIDE_X0 = LEG_NW + R["NW_f"]              # 735: the P+ loop's side
SIDE_X1 = SIDE_X0 + R["Act_a"]            # 885
P_LEG_PSD1 = P_LEG_PSD + R["pSD_a"]        # 465: its pSD's inner edge (pSD.a wide)
B_EDGE = P_LEG_PSD1 + R["pSD_d"]          # 645: B-row N+ Activ from the edge
T_EDGE = SIDE_X1 + R["pSD_c1"] + R["pSD_d"]    # 1095: T-row N+ Activ from the edge
ISLAND_EDGE = LEG_NW + R["NW_b1"]         # 2295: island NWell from the edge
P_STUB_Y0, P_STUB_Y1 = PSTRIP_Y, PSTRIP_Y + STRIP      # 1900, 2200 (the template's P+ mid strip)
N_STUB_Y0, N_STUB_Y1 = NSTRIP_Y, NSTRIP_Y + STRIP      # 2680, 2980 (the template's N+ mid strip)

# ---- B row -----------------------------------------------------------------------------------
BY0 = NY0                                 # 480: B row Activ, the row template's NMOS Activ bottom
BY1 = BY0 + W0                            # 780
BBAR = BY1 + BAR_GAP                      # 940: B poly bar (A), pads at BBAR + PAD_H / 2
BPADY = BBAR + PAD_H // 2                 # 1090

# ---- T row -----------------------------------------------------------------------------------
TY1 = TOP_Y0 - R["pSD_c1"] - R["pSD_j"]   # 3930: T row Activ top, pSD.j below the top strip's pSD
TY0 = TY1 - W0                            # 3630
T7Y0 = TY1 - 2 * W0                       # 3330: MN7 Activ bottom (600 wide)
TW_MAX = 900                              # widest T-row finger: its Activ keeps NW.d above the island


def tbar(w):
    """Bottom of the poly bar under a T run of Activ width w (300 nm: 3170)."""
    return TY1 - w - BAR_GAP - PAD_H


T7BAR = tbar(2 * W0)                      # 2870: MN7's bar, pad beside the run
T7PADY = T7BAR + PAD_H // 2               # 3020

# ---- island ----------------------------------------------------------------------------------
IY0 = R["NW_b1"] // 2                     # 900: the mirrored island of a flipped row below keeps NW.b1
RING_B0 = IY0 + R["NW_e"]                 # 1140: N+ ring, bottom side
RING_B1 = RING_B0 + R["Act_a"]            # 1290
PA_Y0 = RING_B1 + R["pSD_d1"] + R["pSD_i"]  # 1620: P Activ
PA_Y1 = PA_Y0 + W0                        # 1920
Y_C = (PA_Y0 + PA_Y1) // 2                # 1770
PBAR0 = PA_Y1 + R["Gat_d"]                # 1990: island gate bar (Gat.d above the Activ)
PBAR1 = PBAR0 + R["Gat_a"]                # 2120
RING_T0 = max(PBAR1 + R["Gat_d"], PA_Y1 + R["pSD_i"] + R["pSD_d1"])   # 2250: ring, top side
RING_T1 = RING_T0 + R["Act_a"]            # 2400
IY1 = RING_T1 + R["NW_e"]                 # 2640
assert IY1 + R["NW_d"] <= TY1 - TW_MAX and IY1 + R["NW_b1"] <= NWTOP_Y, IY1
BULGE_Y1 = RING_B0 + STRIP                # 1440: a contacted bulge of the bottom side
UNIT_A = 2 * COL_HALF + 2 * GATE_PITCH    # 1320: one unit's P Activ
PAD_OFF = R["Cnt_e"] + CH                 # 220: pad centre to Activ edge
PAD_RING = PAD_OFF + PAD_H // 2 + R["Gat_d"]   # 440: Activ edge to the ring's inner edge (pad between)
UNIT_GAP = 2 * PAD_OFF                    # 440: Activ gap around a shared pad
RUNG_GAP = 2 * PAD_RING + STRIP           # 1180: Activ gap around a contacted rung (a pad each side)
RUNG_EVERY = 3                            # a rung after units 0, 3, 6, ...
ISLAND_IN = R["NW_e"] + R["Act_a"] + PAD_RING  # 830: NWell edge to the first unit's Activ
RIGHT_SIDE = R["Act_a"] + R["M1_b"]       # 330: the ring's right side, wide enough for its contact's Via1
#                                           to keep M1.b from the last pad's bb Via1 (and its M1.d tail)
ISLAND_OUT = ISLAND_IN - R["Act_a"] + RIGHT_SIDE   # 1010: the last unit's Activ to the NWell edge

# ---- buses (Metal2 centre lines) and Metal1 lines ---------------------------------------------
Y_RC = (RING_B0 + BULGE_Y1) // 2          # 1290: the ring's lowest contacts (right side, rungs)
Y_VDD1 = 1150                             # VDD1 Metal2: its Via1 M1.b below a bb pad's Metal1 (M1.d tail)
Y_BB = Y_C                                # 1770: bb, on the island's bb columns and pads
Y_NY, Y_Y, Y_NX, Y_A = 2180, 2600, 3010, 3420
Y_STRAP = 3830                            # VSS Metal2 strap of the top strip's contacts
Y_LO = 1050                               # b_lo Metal1 line (MN8's b columns to the island's left pad)
Y_LOOP = 2175                             # b loop (Metal1) over the island's gate bar, M1.b above a bb via
LO_HALF = M1W // 2                        # 80: their half width
assert Y_NY - Y_BB >= R["M2_a"] + R["M2_b"] and Y_BB - Y_VDD1 >= R["M2_a"] + R["M2_b"]

# x clearances
B_ISLAND = 290                            # B Activ to the island NWell (NW.d, 120 nm lower)
LO_CLEAR = LO_HALF + R["M1_b"] + M1W // 2  # 340: a rising column to the end of the b_lo line
PIN_WIDEN = 105                           # a pin's Metal1 widens at most this much towards its track
PIN_REACH = PIN_WIDEN + M1W // 2 - PIN_TRACK_MARGIN  # 165: a pin column this near a track reaches it
M_RUN = 8                                 # M's runs: at most this many gates (a top-strip contact between)
KEEP = 260                                # M1W/2 + M1.b: a T column outside M keeps this x distance from the
#                                           island and the b loop's span (MN7's from the island: plus COL_HALF)
X0 = max(T_EDGE + COL_HALF - GATE_PITCH, B_EDGE + COL_HALF)   # 795: G(0) the first B column, G(1) the first T one


def G(k):
    return X0 + GATE_PITCH * k


def island_layout(nb):
    """x (from the island's NWell edge) of each unit's Activ, pads [(x, net)], rungs [x] and the
    NWell width, for nb booster units (every other unit mirrored)."""
    a = ISLAND_IN
    acts, pads, rungs = [], [(a - PAD_OFF, "b")], []
    for u in range(nb):
        acts.append(a)
        a += UNIT_A
        right = ("bb", "b")[u % 2]
        if u == nb - 1:
            pads.append((a + PAD_OFF, right))
            break
        if u % RUNG_EVERY == 0:
            pads.append((a + PAD_OFF, right))
            rungs.append(a + PAD_RING + STRIP // 2)
            a += RUNG_GAP
            pads.append((a - PAD_OFF, right))
        else:
            pads.append((a + PAD_OFF, right))
            a += UNIT_GAP
    return acts, pads, rungs, a + ISLAND_OUT


def island_width(nb):
    return island_layout(nb)[3]


def units(IL, nb):
    """The nb booster units of an island whose NWell starts at IL, [(Activ left, [(x, net) of its
    three columns])], the gate pads [(x, net)] and the rungs [x]."""
    acts, pads, rungs, _ = island_layout(nb)
    out = []
    for u, a in enumerate(acts):
        xs = [IL + a + COL_HALF + i * GATE_PITCH for i in range(3)]
        nets = ("bb", "VDD1", "b") if u % 2 == 0 else ("b", "VDD1", "bb")
        out.append((IL + a, list(zip(xs, nets))))
    return out, [(IL + x, n) for x, n in pads], [IL + x for x in rungs]


def island_cols(IL, nb, net):
    """x of the island's columns and pads on net (b: they join on the b loop; bb: on the bb bus)."""
    us, pads, _ = units(IL, nb)
    return [x for _, cols in us for x, n in cols if n == net] + [x for x, n in pads if n == net]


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
        self.a_lines = []    # k of A lines from a B bar up to the A bus (a bar with no MN7 A column)
        self.k7pad = None    # k of MN7's gate pad (beside its run)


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
    # MN8 right of L: b VSS b ..., sharing L's last VSS when n is even (else a run of its own)
    k = kL if n % 2 == 0 else kL + 1
    p.B[k] = "VSS" if n % 2 == 0 else "b"
    first_b = n % 2 == 1
    k8 = k
    for i in range(nb):
        p.bgates.add(k)
        k += 1
        p.B[k] = ("b", "VSS")[i % 2] if not first_b else ("VSS", "b")[i % 2]
    p.k8 = list(range(k8, k + 1))
    p.kB_end = k
    # M: MN2/MN1, T only: Y nx VDD nx Y nx VDD ..., right after L-T, in runs of at most M_RUN gates
    # with an empty column between them (a VSS contact on the top strip, strapped on Metal2)
    m0 = max(p.T) + 1
    p.m = []
    kk = m0
    for i in range(2 * n + 1):
        if i and i % M_RUN == 0 and i < 2 * n:
            p.T[kk] = "Y"
            p.tw[kk] = wu
            p.m.append(kk)
            kk += 2
        p.T[kk] = ("Y", "nx", "VDD", "nx")[i % 4]
        p.tw[kk] = wu
        p.m.append(kk)
        if i < 2 * n:
            p.tgates[kk] = ("b", "below")
        if i % 4 == 2:
            p.Tpad[kk] = "b"
        kk += 1
    return p


# stub reach of a B column of each net (top of its Metal1), for the MN7 pad column
_B_TOP = {"VSS": 760, "b": Y_LO + LO_HALF, "ny": Y_NY + 145, "Y": Y_Y + 145}


def _loop_span(p, IL):
    """x span of the island's b loop (Metal1 at Y_LOOP), reaching the nearest VDD column of M whose
    pad joins it, or None when no such column can be reached."""
    bxs = island_cols(IL, p.nb, "b")
    lo, hi = min(bxs), max(bxs)
    for k in sorted((k for k in p.m if p.T[k] == "VDD"), key=lambda k: max(lo - G(k), G(k) - hi, 0)):
        a, b = min(lo, G(k)), max(hi, G(k))
        if all(net in ("VSS", "b") for kk, net in p.B.items() if a - LO_CLEAR < G(kk) < b + LO_CLEAR) and \
                all(kk in p.m for kk in p.T if a - KEEP < G(kk) < b + KEEP):
            return a, b
    return None


def _place(p):
    """Island, X (MN6) and MN7: the smallest width that satisfies the column rules."""
    n, nb = p.n, p.nb
    iw = island_width(nb)
    b_cols = [k for k in p.k8 if p.B[k] == "b"]
    m_lo, m_hi = G(p.m[0]) - COL_HALF, G(p.m[-1]) + COL_HALF
    best = None
    il_min = max(ISLAND_EDGE, G(p.kB_end) + COL_HALF + B_ISLAND)
    for IL in range(il_min, il_min + 3000, 10):
        IR = IL + iw
        # the island lies under M only (no other T column's stub may reach into it)
        if any(IL - KEEP < G(k) < IR + KEEP for k in p.T if k not in p.m):
            continue
        # M's b pads must find the loop: a VDD column of M over it, or one the loop reaches
        # (over B columns that stay below it and T columns of M only)
        loop = _loop_span(p, IL)
        if loop is None:
            continue
        # the b_lo line from MN8's b columns to the left pad crosses no other rising B column
        lo_span = (min(G(k) for k in b_cols), IL + ISLAND_IN - PAD_OFF)
        if any(lo_span[0] - LO_CLEAR < G(k) < lo_span[1] + LO_CLEAR and net not in ("VSS", "b")
               for k, net in p.B.items()):
            continue
        kx = next(k for k in range(200) if G(k) - COL_HALF >= IR + B_ISLAND)
        found = None
        for x0 in range(kx, kx + n + 8):
            B = dict(p.B)
            xks = list(range(x0, x0 + n + 1))
            for i, kk in enumerate(xks):
                B[kk] = ("VSS", "nx")[i % 2]
            if any(p.T.get(kk) not in (None, "nx") for kk in xks if B[kk] == "nx"):
                continue
            for q0 in range(max(p.m[-1] + 1, 0), x0 + n + 2 * nb + 12):
                qks = list(range(q0, q0 + nb + 1))
                if any(IL - KEEP - COL_HALF < G(kk) < IR + KEEP + COL_HALF for kk in qks):
                    continue
                # MN7's columns cross the b loop's height (A up from its B pad, bb down to Y_BB),
                # its A pads the b_lo line's: they keep off both lines' spans, as the rules above
                if any(loop[0] - KEEP < G(kk) < loop[1] + KEEP for kk in qks) or \
                        any(lo_span[0] - LO_CLEAR < G(kk) < lo_span[1] + LO_CLEAR for kk in qks[::2]):
                    continue
                if any(B.get(kk) not in (None, "VSS") or p.T.get(kk) is not None for kk in qks):
                    continue
                kp = next((kk for kk in (qks[-1] + 1, q0 - 1) if p.T.get(kk) is None
                           and _B_TOP.get(B.get(kk), 0 if B.get(kk) is None else 10 ** 6) <= T7PADY - 80 - R["M1_b"]
                           and kk not in p.Bpad), None)
                if kp is None:
                    continue
                # the A pin (_route) needs an A column within PIN_REACH of a routing track
                a_cols = qks[::2]
                if not any(abs(G(kk) - round(G(kk) / SITE) * SITE) <= PIN_REACH for kk in a_cols):
                    continue
                t_last = max(qks[-1], p.m[-1], kp)
                b_last = max(xks[-1], p.kB_end)
                W = max(G(t_last) + COL_HALF + T_EDGE, G(b_last) + COL_HALF + B_EDGE, IR + ISLAND_EDGE)
                sites = -(-W // SITE)
                found = (sites, x0, q0, kp, B)
                break
            if found:
                break
        if found is None:
            continue
        sites, x0, q0, kp, B = found
        key = (sites, IL)
        if best is None or key < best[0]:
            best = (key, IL, x0, q0, kp, B)
    if best is None:
        raise RuntimeError(f"ogris_nstvb_inv_x{n}: no floorplan found")
    (sites, _), IL, x0, q0, kp, B = best
    xks = list(range(x0, x0 + n + 1))
    qks = list(range(q0, q0 + nb + 1))
    p.IL, p.W, p.B, p.xks, p.qks, p.k7pad = IL, sites * SITE, B, xks, qks, kp
    p.IR = IL + iw
    p.loop = _loop_span(p, p.IL)
    for k in [k for k, net in p.Tpad.items() if net == "b"]:
        if not p.loop[0] <= G(k) <= p.loop[1]:     # only pads over the b loop; the poly bar joins the rest
            del p.Tpad[k]
    for kk in xks[:-1]:
        p.bgates.add(kk)
    for i, kk in enumerate(qks):
        p.T[kk] = ("A", "bb")[i % 2]
        if i % 2 == 0:
            p.Bpad.add(kk)
        if i < nb:
            p.tgates[kk] = ("VDD", "mn7")
    # every B bar (left of the island: L, MN8; right: X) reaches A: a pad under an MN7 A column, or
    # else a straight line from a pad over one of its VSS columns, through a T gap, to the A bus
    p.a_lines = []
    for side in (lambda x: x < p.IL, lambda x: x > p.IL):
        bar = [k for k in p.bgates if side(G(k))]
        if not bar or any(side(G(k)) for k in p.Bpad):
            continue
        gaps = [k for k in range(min(bar), max(bar) + 2) if p.B.get(k) == "VSS" and p.T.get(k) is None
                and all(p.T.get(kk) != "VDD" or kk in p.Tpad for kk in (k - 1, k + 1))]
        if not gaps:
            raise RuntimeError(f"ogris_nstvb_inv_x{n}: no T gap for an A line")
        k = gaps[0]                    # the first: the later T gaps take the top strip's VSS lines
        p.a_lines.append(k)
        p.Bpad.add(k)
    # the top strip needs a VSS line from the rail: an L gap (over a VSS column), else room right of
    # every column (two more sites)
    if not any(p.T.get(k) is None and k not in p.a_lines and G(k) - COL_HALF >= T_EDGE + GATE_PITCH
               for k in range(0, 2 * n + 1, 4)):
        p.W += 2 * SITE
    return p
