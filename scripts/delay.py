#!/usr/bin/env python3
"""Delay tables of the kit standard cells that drive the IP's digital lines, from ngspice.

Generated, not hand data: each row is one transient of one sky130_fd_sc_hd cell (transistors,
the kit's SPICE) driven by a 100 ps ramp and loaded by a capacitance, at one corner. The loads
span the lines they drive: a trim switch gate and its wire (~5-20 fF), DET_EN into the
detector pair, and the comparator's clock (~30-60 fF, the StrongARM's tail and reset devices).
Writes build/tables/delay_{corner}.csv: cell, load_ff, tpd_rise_ps, tpd_fall_ps,
slew_rise_ps, slew_fall_ps (delays at 50 %, slews 20-80 %).

Usage: python3 scripts/delay.py [--corner tt|ss|ff]
"""
import argparse
import concurrent.futures
import csv
import os
import subprocess
import tempfile

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A"
LIB = PDK + "/libs.tech/combined/sky130.lib.spice"
CELLS = PDK + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNER = {"tt": (1.8, 27), "ss": (1.62, 85), "ff": (1.98, -40)}
DRIVERS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"]
LOADS_FF = [5, 10, 20, 40, 60, 100]


def run(cell, load, corner):
    vdd, temp = CORNER[corner]
    deck = f"""* delay of {cell}
.lib {LIB} {corner}
.include {CELLS}
.option scale=1e-6
.temp {temp}
vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
x1 a 0 0 vdd vdd y {cell}
cl y 0 {load}f
.control
set num_threads=1
tran 1p 6n
meas tran tr trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} rise=1
meas tran tf trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} fall=1
meas tran sr trig v(y) val={0.2 * vdd} rise=1 targ v(y) val={0.8 * vdd} rise=1
meas tran sf trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1
echo RESULT $&tr $&tf $&sr $&sf
.endc
.end
"""
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "d.sp")
        with open(p, "w") as f:
            f.write(deck)
        out = subprocess.run(["ngspice", "-b", p], cwd=d, capture_output=True, text=True,
                             timeout=300).stdout
    for ln in out.splitlines():
        if ln.startswith("RESULT"):
            vals = [float(x) * 1e12 for x in ln.split()[1:]]
            if len(vals) == 4:
                return vals
    raise SystemExit(f"delay.py: no result for {cell} at {load} fF ({corner})")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=sorted(CORNER))
    ap.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    a = ap.parse_args()
    grid = [(cell, load) for cell in DRIVERS for load in LOADS_FF]
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        rows = list(ex.map(lambda cl: run(cl[0], cl[1], a.corner), grid))
    os.makedirs("build/tables", exist_ok=True)
    path = f"build/tables/delay_{a.corner}.csv"
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["cell", "load_ff", "tpd_rise_ps", "tpd_fall_ps", "slew_rise_ps", "slew_fall_ps"])
        for (cell, load), vals in zip(grid, rows):
            w.writerow([cell, load] + [f"{v:.1f}" for v in vals])
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
