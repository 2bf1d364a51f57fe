"""Specs of the kit's own cells (sg13g2_inv_N, sg13g2_buf_N, sg13g2_dlhq_N) for the NLDM engine
(``ogris.sim.nldm``): the calibration against the kit's Liberty (bench/liberty_calibration.py,
reports/liberty-calibration.md: setup differs from the kit's by up to -116.6 ps) and the latch
path run on sg13g2_dlhq_1 (tests/test_10_liberty.py: a 2x2 grid, the library's latch group and
arcs, D->Q delay and setup in loose ranges, OpenSTA timing a path through it)."""
import re
from pathlib import Path

from . import spice
from .nldm import Spec, ports


KIT_SPICE = Path(spice.PDK_ROOT) / spice.PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_FUNCTIONS = {"inv": ("Y = ~A", None), "buf": ("X = A", None),
                 "dlhq": ("", {"data": "D", "enable": "GATE", "output": "Q"})}


def kit_spec(name, outdir, extracted=False):
    """Spec of a kit cell from the kit's own SPICE netlist (its .subckt copied into outdir), or
    (extracted) from its layout in the kit's GDS, extracted as ours are (kpex 2.5D, build/pex)."""
    m = re.fullmatch(r"sg13g2_(inv|buf|dlhq)_\d+", name)
    if not m:
        raise ValueError(f"unknown kit cell '{name}'; known: sg13g2_inv_N, sg13g2_buf_N, sg13g2_dlhq_N")
    if extracted:
        from . import bench
        out = bench.extracted(name, echo=lambda *a: None)
    else:
        text = KIT_SPICE.read_text()
        sub = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not sub:
            raise ValueError(f"kit cell {name} not in {KIT_SPICE}")
        out = Path(outdir) / f"{name}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(sub.group(0) + "\n")
    logic, roles = KIT_FUNCTIONS[m.group(1)]
    ps = ports(out, name)
    ins = tuple(p for p in ps if p in ("A", "D", "GATE"))
    outs = tuple(p for p in ps if p in ("X", "Y", "Q"))
    return Spec(name, str(out), ins, outs, logic, roles or {})
