"""The report check's comparisons (``ogris.verify.reportcheck``): tolerances per figure type, a figure
against a measured value or a measured bracket, the summary. Pure arithmetic: no simulation.

Tolerances (TOL, per kind below), never widened to pass. A figure passes when it lies within its
kind's tolerance of the check's own measurement and fails past it (0.99 and 1.01 times each
tolerance, both sides: tests/test_16_reportcheck.py). So a figure off by less than its tolerance
passes (a delay 0.5 % off, a DC threshold 1 mV off, a mismatch 0.8 points off). A figure of a
relative kind doubled or halved fails; one of an absolute kind (mismatch, DC) fails only where the
change exceeds its tolerance (a mismatch of 0.4 % doubled passes); two figures swapped (rise/fall,
VT+/VT-, two states) fail only where they differ by more than the tolerance. Planted in copies of
the reports (test_16): a delay, a P_dyn, a Qcrit and a setup doubled, a slew, a Qcrit and a pulse
halved, a rise/fall pair, two leakage states and VT+/VT- swapped. The check's decks and the
reports' benches run the same netlists, models and conditions; what
is left is the time step (reports: 1 ps combinational, 10 ps latch benches; check: 2 ps), the
reports' bisections and their rounding. Largest differences seen on fresh figures (both corners):
delay 0.30 %, slew 0.09 %, P_dyn 0.24 %, leakage 0.16 %, Qcrit within the 0.25 % bracket, setup /
hold / pulse 4.6 ps (at 715-830 ps), DC 0.5 mV.
- delay, slew, P_dyn, leakage 1 % (the report rounds to 0.1 ps, 0.1 pW, 1 pW for the latches:
  <= 0.4 %);
- rise/fall mismatch ((rise - fall) / average) 1 percentage point: swapped = its sign changed;
- Qcrit (eq. 1 and eq. 2) 1 %: a strike at Qcrit x 1.01 must flip and one at x 0.99 must not (the
  reports bisect to 0.5 %: their figure lies within 0.25 % of their threshold);
- setup, hold, minimum enable pulse 2 ps + 1 % of the figure (the reports bisect to 1 ps): at the
  figure + tolerance the value must be captured, at the figure - tolerance not; a pulse at the
  bench's floor (its narrowest pulse) only on the upper side;
- DC switching thresholds and output levels 2 mV (one step of both sweeps; VT+ and VT- of the ST
  buffers are 4 mV apart).
Swaps inside the tolerance, so not caught (and immaterial), in the checked rows: st_clkbuf_x2 tt
delays (0.1 %, fresh figures), nstvb_inv_x2 ss slews (0.9 %), st_lat_x1 ss GATE->Q (0.2 %), the
latches' leakage Q0D0 / Q0D1 (cmos, st, nstvb at tt) and dice Q0D0 / Q1D1 at ss (0.3-0.6 %).
The difference printed for a threshold figure (Qcrit, setup, hold, pulse) is to the middle of the
bracket its scans leave, +- half the bracket.
"""
import statistics
from dataclasses import dataclass

# (kind, value): rel = fraction of the measured value; abs = in the figure's unit; ps = (abs ps, rel)
TOL = {"delay": ("rel", 0.01), "slew": ("rel", 0.01), "p_dyn": ("rel", 0.01), "leakage": ("rel", 0.01),
       "mismatch": ("abs", 1.0), "qcrit": ("rel", 0.01), "qcrit_dde": ("rel", 0.01),
       "setup": ("ps", (2.0, 0.01)), "hold": ("ps", (2.0, 0.01)), "min_pulse": ("ps", (2.0, 0.01)),
       "dc_threshold": ("abs", 0.002), "dc_level": ("abs", 0.002)}
UNIT = {"delay": "ps", "slew": "ps", "p_dyn": "uW", "leakage": "pW", "mismatch": "%", "qcrit": "fC",
        "qcrit_dde": "fC", "setup": "ps", "hold": "ps", "min_pulse": "ps", "dc_threshold": "V", "dc_level": "V"}
DUNIT = {**UNIT, "mismatch": "pp"}     # the unit of a difference (a mismatch in % differs in points)
SCAN_K = 2            # a scan holds the figure +- k/2 tolerance, k = -SCAN_K..SCAN_K


def tol_of(kind, value):
    """The tolerance of a figure in its own unit (rel: a fraction)."""
    t, x = TOL[kind]
    return x[0] + x[1] * abs(value) if t == "ps" else x


def scan_points(kind, values):
    """The values a scan puts copies at for figures of one measurement: per cluster of figures (within
    a quarter tolerance of each other: a figure printed in two reports with different digits) a grid
    of k/2 tolerances around their middle, k = -SCAN_K..SCAN_K, whose ends are the cluster's
    strictest checks: max(figure) - tolerance and min(figure) + tolerance (relative for Qcrit)."""
    rel = TOL[kind][0] == "rel"
    vals, out, cl = sorted(set(values)), set(), []
    for v in vals:
        t = tol_of(kind, v)
        if cl and abs(v - cl[0]) <= (t * abs(cl[0]) if rel else t) / 4:
            cl.append(v)
            continue
        if cl:
            out |= _grid(kind, cl, rel)
        cl = [v]
    if cl:
        out |= _grid(kind, cl, rel)
    return sorted(out)


def _grid(kind, cl, rel):
    mid = (cl[0] + cl[-1]) / 2
    t = tol_of(kind, mid)
    at = (lambda x, k: x * (1 + k * t / 2)) if rel else (lambda x, k: x + k * t / 2)
    pts = {round(at(mid, k), 9) for k in range(-SCAN_K + 1, SCAN_K)}
    lo, hi = (max(cl) * (1 - tol_of(kind, max(cl))), min(cl) * (1 + tol_of(kind, min(cl)))) if rel else \
        (max(cl) - tol_of(kind, max(cl)), min(cl) + tol_of(kind, min(cl)))
    return pts | {round(lo, 9), round(hi, 9)}


@dataclass
class Point:
    fig: object                # reportparse.Fig
    meas: float = None         # measured value (report unit), or the bracket's middle
    half: float = 0.0          # half width of the bracket (0 for a value)
    ok: bool = False
    note: str = ""

    def diff(self):
        """Report - measured: relative for rel kinds, in the unit otherwise; None without a number."""
        if self.meas is None or self.fig.kind not in TOL:
            return None
        if TOL[self.fig.kind][0] == "rel":
            return (self.fig.value - self.meas) / abs(self.meas) if self.meas else float("inf")
        return self.fig.value - self.meas

    def line(self):
        f, d = self.fig, self.diff()
        if f.kind not in TOL:                    # a fact (polarity, a missing row): its note says it
            return f"{f.name()}: {self.note}"
        u = UNIT.get(f.kind, "")
        if d is None:
            ds = ""
        elif TOL[f.kind][0] == "rel":
            ds = f" ({d * 100:+.2f} %{f' +- {self.half / abs(self.meas) * 100:.2f} %' if self.half else ''})"
        else:
            ds = f" ({d:+.4g} {DUNIT[f.kind]}{f' +- {self.half:.3g}' if self.half else ''})"
        m = "-" if self.meas is None else f"{self.meas:.5g}"
        return f"{f.name()}: report {f.value:g} {u}, measured {m}{ds}{'; ' + self.note if self.note else ''}"


def value_point(fig, meas, note=""):
    """A figure against a measured value (report unit)."""
    p = Point(fig, meas, note=note)
    if meas is None:
        p.note = p.note or "not measured"
        return p
    t = tol_of(fig.kind, fig.value)
    p.ok = abs(fig.value - meas) <= (t * abs(meas) if TOL[fig.kind][0] == "rel" else t)
    return p


def bracket(points):
    """(lo, hi) of a scan [(x, outcome)]: lo the largest x with outcome False, hi the smallest True;
    ValueError when a True lies below a False (not monotone) or an outcome is missing."""
    pts = sorted(points)
    if any(o is None for _, o in pts):
        raise ValueError("a scan point has no outcome")
    lo = max((x for x, o in pts if not o), default=None)
    hi = min((x for x, o in pts if o), default=None)
    if lo is not None and hi is not None and lo > hi:
        raise ValueError("outcome not monotone: " + " ".join(f"{x:.4g}:{int(o)}" for x, o in pts))
    return lo, hi


def bracket_point(fig, points, floor=None, note=""):
    """A threshold figure (Qcrit, setup, hold, pulse) against a scan [(x, outcome)]: the outcome must
    be False at figure - tolerance and True at figure + tolerance (a pulse figure at the bench's floor
    needs only the upper side and the floor to write)."""
    try:
        lo, hi = bracket(points)
    except ValueError as e:
        return Point(fig, None, note=str(e))
    t = tol_of(fig.kind, fig.value)
    rel = TOL[fig.kind][0] == "rel"
    below, above = (fig.value * (1 - t), fig.value * (1 + t)) if rel else (fig.value - t, fig.value + t)
    eps = 2e-9 * max(1.0, abs(fig.value))
    mid = None if lo is None or hi is None else (lo + hi) / 2
    half = 0.0 if mid is None else (hi - lo) / 2
    p = Point(fig, mid, half, note=note)
    if floor is not None and fig.value < floor - eps:
        p.note = f"below the bench's floor {floor:g}"
        return p
    up = hi is not None and above >= hi - eps
    floored = floor is not None and below < floor - eps
    down = floored or (lo is not None and below <= lo + eps)
    if up and down:
        p.ok = True
        if mid is None:
            p.note = (f"captured from {hi:.5g}" if floored else "") + " (threshold bracket open on one side)"
        return p
    word = "flip" if fig.kind.startswith("qcrit") else "capture"
    if hi is None:
        p.note = f"no {word} up to {max(x for x, _ in points):.5g}"
    elif lo is None and not floored:
        p.note = f"{word} already at {min(x for x, _ in points):.5g}"
    else:
        p.note = f"threshold in ({lo:.5g}, {hi:.5g}], figure +- tolerance [{below:.5g}, {above:.5g}]"
    return p


def fact_point(fig, ok, note):
    """A check with no number (stored level and strike, a missing row, a failed experiment)."""
    return Point(fig, None, ok=ok, note=note)


def worst_diff(points):
    """(|difference|, point) of the point farthest from its measurement (the largest |diff()|), or None
    when no point has a number; the summaries of this check and of the Liberty check (libcheck) name it."""
    ds = [(abs(p.diff()), p) for p in points if p.diff() is not None]
    return max(ds, key=lambda z: z[0]) if ds else None


def summary(points):
    """Lines: per figure type its tolerance, the number of figures and of misses, the median and worst
    |difference| (over the figures with a number) and where the worst is."""
    by = {}
    for p in points:
        by.setdefault(p.fig.kind, []).append(p)
    lines = [f"{'figure type':14s} {'tolerance':>14s} {'figures':>7s} {'misses':>6s} {'median':>11s} {'worst':>11s}  "
             "worst at"]
    for k in sorted(by):
        ps = by[k]
        ds = [abs(p.diff()) for p in ps if p.diff() is not None]
        bad = sum(not p.ok for p in ps)
        if k in TOL:
            t, x = TOL[k]
            ts = (f"{x * 100:g} %" if t == "rel" else f"{x:g} {DUNIT[k]}" if t == "abs"
                  else f"{x[0]:g} ps+{x[1] * 100:g} %")
        else:
            ts = "-"
        if ds:
            fmt = (lambda v: f"{v * 100:.3f} %") if TOL[k][0] == "rel" else (lambda v: f"{v:.4g} {DUNIT[k]}")
            d, w = worst_diff(ps)
            lines.append(f"{k:14s} {ts:>14s} {len(ps):7d} {bad:6d} {fmt(statistics.median(ds)):>11s} "
                         f"{fmt(d):>11s}  {w.fig.report} {w.fig.cell} {w.fig.corner} {w.fig.what}")
        else:
            lines.append(f"{k:14s} {ts:>14s} {len(ps):7d} {bad:6d} {'-':>11s} {'-':>11s}")
    return lines
