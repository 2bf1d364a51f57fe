"""Deliberate test bugs in copies of a cell's netlist; the product's benches run unchanged on them.

- ``dgate_swapped``: the latch's data and enable nets exchanged; the function walk against the
  Verilog model (``ogris.sim.latch.functional``) must fail (tests/test_12_latch.py).
- ``vdd1_tied``: the NST-VB booster's VDD1 net tied to VDD; the output-high check
  (``ogris.sim.dc.voh_check``) must fail (tests/test_05_hardened_dc.py).
"""
import dataclasses

from ogris.sim import latch


def dgate_swapped(text, cell):
    """Deliberate test bug: the netlist text of a latch with its data and enable nets exchanged on
    every element line of its .subckt (the port line kept, so the bench drives D's waveform onto
    the enable's devices and the reverse). Must be caught by the function walk against the Verilog
    model. ValueError when neither net is on an element line (the copy would be the netlist itself)."""
    en, _, data, _ = latch.roles(cell)
    names = {data.lower(): en, en.lower(): data}
    out, inside, head, moved = [], False, False, 0
    for line in text.splitlines():
        t = line.split()
        key = t[0].lower() if t else ""
        head = key == ".subckt" or head and key.startswith("+")
        if key == ".subckt":
            inside = t[1] == cell.name
        elif key == ".ends":
            inside = False
        if not inside or head or not t or key.startswith(("*", ".")):
            out.append(line)
            continue
        new = [t[0]] + [names.get(x.lower(), x) for x in t[1:]]
        moved += new != t
        out.append(" ".join(new))
    if not moved:
        raise ValueError(f"{cell.name}: no element line on {data} or {en}: nothing to exchange")
    return "\n".join(out) + "\n"


def vdd1_tied(cell):
    """Deliberate test bug: a copy of an NST-VB cell's record (the source of its netlist) with every
    device terminal on VDD1 moved to VDD, as if the VDD1 pin were tied to VDD (the pin stays, with
    nothing on it). Must be caught by the output-high check. ValueError for a cell with no device
    on VDD1."""
    def tied(d):
        return dataclasses.replace(d, **{k: "VDD" for k in "dgsb" if getattr(d, k) == "VDD1"})
    devices = tuple(tied(d) for d in cell.devices)
    if devices == cell.devices:
        raise ValueError(f"{cell.name}: no device on VDD1 to tie to VDD")
    return dataclasses.replace(cell, devices=devices)
