#!/usr/bin/env python3
"""Rise/fall delay and slew of the hardened buffers and clock buffers on their schematic netlists.

Conditions: ogris.sim.bench.measure at tt (1.2 V, 25 C; NST-VB: VDD1 = vdd1_for(tt)), input
ramp 60 ps 20-80 %, load: 4 copies (fan-out 4) of the schematic ogris_cmos_inv_x<drive>.
Stage-1 widths: the registry's, or --w1 WN,WP (nm per finger) to try others.

  python tools/clkbuf_balance.py [--w1 740,1120] [cell ...]
"""
import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ogris import cells_hardened as H  # noqa: E402
from ogris.cells import CELLS  # noqa: E402
from ogris.sim import bench, spice  # noqa: E402


def measure(cell, tmp):
    net = Path(tmp) / f"{cell.name}.sp"
    net.write_text(spice.subckt(cell))
    load = Path(tmp) / f"load_x{cell.drive}.sp"
    load.write_text(spice.subckt(CELLS[f"ogris_cmos_inv_x{cell.drive}"]))
    r = bench.measure(cell, net, "tt", load_net=load, vdd1=bench.vdd1_for(cell, "tt"))
    return r


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--w1", help="stage-1 NMOS,PMOS per-finger width in nm")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    names = a.cells or sorted(n for n, c in CELLS.items() if c.generator.endswith("_buf"))
    print(f"{'cell':24s} {'w1 N/P':>10s} {'d_rise ps':>9s} {'d_fall ps':>9s} {'mism %':>7s} "
          f"{'s_rise ps':>9s} {'s_fall ps':>9s} {'mism %':>7s}")
    with tempfile.TemporaryDirectory() as tmp:
        for name in names:
            c = CELLS[name]
            if a.w1:
                c = H.hardened_buf(c.topology, c.function, c.drive, tuple(int(v) for v in a.w1.split(",")))
            r = measure(c, tmp)
            dr, df, sr, sf = (r[k] * 1e12 for k in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"))
            w = next(d for d in c.devices if d.name == "MN0").w, next(d for d in c.devices if d.name == "MP0").w
            print(f"{name:24s} {w[0]:>4d}/{w[1]:<5d} {dr:9.1f} {df:9.1f} {200 * (dr - df) / (dr + df):7.1f} "
                  f"{sr:9.1f} {sf:9.1f} {200 * (sr - sf) / (sr + sf):7.1f}", flush=True)


if __name__ == "__main__":
    main()
