"""Drawing primitives on klayout.db: boxes, contacts, vias, pins. All lengths in nm."""
import klayout.db as kdb

from .. import tech

R = tech.RULES


class Canvas:
    """One layout cell being drawn; shapes go in by kit layer name."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)
        self._idx = {}

    def li(self, name):
        if name not in self._idx:
            ln, dt = tech.layer(name)
            self._idx[name] = self.layout.layer(ln, dt)
        return self._idx[name]

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((int(round(x1)), int(round(x2))))
        y1, y2 = sorted((int(round(y1)), int(round(y2))))
        self.cell.shapes(self.li(layer)).insert(kdb.Box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.li(layer)).insert(kdb.Text(text, kdb.Trans(int(x), int(y))))

    def region(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.li(layer)))

    def write(self, path):
        """GDS without timestamps: the same drawing gives the same bytes (build records hash them)."""
        opt = kdb.SaveLayoutOptions()
        opt.gds2_write_timestamps = False
        self.layout.write(str(path), opt)


def cont_positions(lo, hi, size=None, enc=0, space=None):
    """Centres of a row of contacts fitted between lo and hi (with enclosure enc), centred."""
    size = size or R["Cnt_a"]
    space = space or R["Cnt_b"]
    avail = hi - lo - 2 * enc
    n = max(1, (avail - size) // (size + space) + 1)
    span = n * size + (n - 1) * space
    start = lo + (hi - lo - span) / 2 + size / 2
    return [int(start + i * (size + space)) for i in range(n)]


def cont(cv, x, y):
    h = R["Cnt_a"] // 2
    cv.box("Cont.drawing", x - h, y - h, x + h, y + h)


def via1(cv, x, y):
    h = R["V1_a"] // 2
    cv.box("Via1.drawing", x - h, y - h, x + h, y + h)
    e = h + R["V1_c1"]
    cv.box("Metal1.drawing", x - h, y - e, x + h, y + e)
    cv.box("Metal2.drawing", x - h - 5, y - e, x + h + 5, y + e)


def m1_pin(cv, net, x1, y1, x2, y2):
    """A Metal1 signal pin: the metal, its pin shape and a text on the pin-text layer."""
    cv.box("Metal1.drawing", x1, y1, x2, y2)
    cv.box("Metal1.pin", x1, y1, x2, y2)
    cv.label("Metal1.text", net, (x1 + x2) // 2, (y1 + y2) // 2)
