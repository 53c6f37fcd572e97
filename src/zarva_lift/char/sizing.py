import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SCRATCH = Path(tempfile.gettempdir()) / "sizing"
JOBS = 4
STEPS = 8
KEEPER_CEILING = 16.0

CORNERS = {
    "ss": {"process": "mos_ss", "vdd": 1.08, "vddh": 3.0, "temp": 125},
    "tt": {"process": "mos_tt", "vdd": 1.2, "vddh": 3.3, "temp": 25},
    "skew": {"process": "mos_ss", "vdd": 1.08, "vddh": 3.6, "temp": -40},
    "skew_sf": {"process": "mos_sf", "vdd": 1.08, "vddh": 3.6, "temp": -40},
}
WRITE_CORNERS = ("ss", "skew", "skew_sf")

# total width in um, fingers
SIZES = {
    "input_n": (0.3, 1),
    "input_p": (1.0, 1),
    "pull_down": (2.4, 1),
    "keeper": (0.3, 1),
    "output_n": (0.8, 1),
    "output_p": (1.2, 1),
}

DEVICES = [
    ("XMIP", "AN A VDD VDD", "sg13_lv_pmos", 0.13, "input_p"),
    ("XMIN", "AN A VSS VSS", "sg13_lv_nmos", 0.13, "input_n"),
    ("XMDB", "NB A VSS VSS", "sg13_hv_nmos", 0.45, "pull_down"),
    ("XMDA", "NA AN VSS VSS", "sg13_hv_nmos", 0.45, "pull_down"),
    ("XMKA", "NA NB VDDH VDDH", "sg13_hv_pmos", 0.40, "keeper"),
    ("XMKB", "NB NA VDDH VDDH", "sg13_hv_pmos", 0.40, "keeper"),
    ("XMOP", "X NB VDDH VDDH", "sg13_hv_pmos", 0.40, "output_p"),
    ("XMON", "X NB VSS VSS", "sg13_hv_nmos", 0.45, "output_n"),
]

INSTANCES = {
    "zs_lsup_1": "Xdut A X VDD VDDH VSS zs_lsup_1",
    "sg13g2_LevelUp": "Xdut VDD VDDH VSS A X sg13g2_LevelUp",
}

# A rises at 1 ns and falls at 11 ns
STIMULUS = """\
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VSS VSS 0 0
VA A 0 PWL(0 0 1n 0 {1n + tramp} {vdd} 11n {vdd} {11n + tramp} 0)
CL X 0 10f
"""

MEASURES = """\
.control
set num_threads=1
tran 1p 21n 0 10p
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
let low20 = v(vddh)[0] * 0.2
let high80 = v(vddh)[0] * 0.8
meas tran rise trig v(a) val=$&half rise=1 targ v(x) val=$&halfh rise=1
meas tran fall trig v(a) val=$&half fall=1 targ v(x) val=$&halfh fall=1
meas tran rise_slew trig v(x) val=$&low20 rise=1 targ v(x) val=$&high80 rise=1
meas tran fall_slew trig v(x) val=$&high80 fall=1 targ v(x) val=$&low20 fall=1
meas tran x_high find v(x) at=10.9n
meas tran x_low find v(x) at=20.9n
.endc
"""


def lsup(sizes, keeper_scale=1.0):
    lines = [".subckt zs_lsup_1 A X VDD VDDH VSS"]
    for name, nodes, model, length, role in DEVICES:
        width, fingers = sizes[role]
        if role == "keeper":
            width *= keeper_scale
        lines.append(f"{name} {nodes} {model} w={width:.4f}u l={length}u ng={fingers}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def levelup(keeper_scale=1.0):
    text = (KIT / "libs.ref/sg13g2_io/spice/sg13g2_io.spi").read_text()
    body = re.search(r"^\.subckt sg13g2_LevelUp .*?^\.ends sg13g2_LevelUp", text, re.M | re.S | re.I).group(0)

    def scale(match):
        return f"w={float(match.group(1)) * keeper_scale:.4f}um"

    # the keeper pair is Xp_lvld and Xp_lvld_n
    lines = []
    for line in body.splitlines():
        if line.startswith(("Xp_lvld ", "Xp_lvld_n ")):
            line = re.sub(r"w=([0-9.]+)um", scale, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(corner):
    values = CORNERS[corner]
    return (
        f".lib cornerMOSlv.lib {values['process']}\n"
        f".lib cornerMOShv.lib {values['process']}\n"
        f".temp {values['temp']}\n"
        f".param vdd={values['vdd']} vddh={values['vddh']}\n"
    )


def ngspice(deck):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run_", dir=SCRATCH))
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=KIT.name, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    shutil.rmtree(folder)
    return output


def figures(output):
    values = {}
    for name, number in re.findall(r"^\s*(\w+)\s+=\s+(\S+)", output, re.M):
        try:
            values[name] = float(number)
        except ValueError:
            pass
    return values


def simulate(subckt, cell, corner):
    deck = (f"* {cell} at {corner}\n" + header(corner) + ".param tramp={100e-12 / 0.6}\n"
            + subckt + INSTANCES[cell] + "\n" + STIMULUS + MEASURES + ".end\n")
    values = figures(ngspice(deck))
    vddh = CORNERS[corner]["vddh"]

    # a slow flip counts as a failure: X must be within 10 % of its rail 9.9 ns after each edge
    result = {
        "writes": values.get("x_high", 0) > 0.9 * vddh and values.get("x_low", vddh) < 0.1 * vddh,
        "high_gap_mv": (vddh - values["x_high"]) * 1e3,
        "low_mv": values["x_low"] * 1e3,
    }
    for name in ("rise", "fall", "rise_slew", "fall_slew"):
        result[name + "_ps"] = values[name] * 1e12 if name in values else None
    return result


def keeper_limit(make, cell, corner):
    def writes(scale):
        return simulate(make(scale), cell, corner)["writes"]

    low, high = 1.0, KEEPER_CEILING
    if not writes(low):
        return 0.0
    if writes(high):
        return high

    # geometric bisection, 8 steps bracket the limit within 1.1 %
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        if writes(middle):
            low = middle
        else:
            high = middle
    return low


def number(value, digits=0):
    return "fail" if value is None else f"{value:.{digits}f}"


def report(sizes):
    designs = {"zs_lsup_1": lambda scale: lsup(sizes, scale), "sg13g2_LevelUp": levelup}
    runs = [(cell, corner) for cell in designs for corner in CORNERS]
    with ThreadPoolExecutor(JOBS) as pool:
        results = pool.map(lambda run: simulate(designs[run[0]](1.0), *run), runs)
        margins = pool.map(lambda run: keeper_limit(designs[run[0]], *run),
                           [(cell, corner) for cell in designs for corner in WRITE_CORNERS])
        results, margins = list(results), list(margins)

    for role, (width, fingers) in sizes.items():
        print(f"{role:10} W = {width:5.2f} um  ng = {fingers}")
    print()
    print("cell            corner  rise_ps  fall_ps  rise_slew  fall_slew  high_gap_mv  low_mv  writes")
    for (cell, corner), result in zip(runs, results):
        print(f"{cell:15} {corner:6} {number(result['rise_ps']):>8} {number(result['fall_ps']):>8} "
              f"{number(result['rise_slew_ps']):>10} {number(result['fall_slew_ps']):>10} "
              f"{result['high_gap_mv']:12.3f} {result['low_mv']:7.3f}  {result['writes']}")
    print()
    print("cell            corner  keeper_limit (times the drawn keeper W)")
    pairs = [(cell, corner) for cell in designs for corner in WRITE_CORNERS]
    for (cell, corner), margin in zip(pairs, margins):
        print(f"{cell:15} {corner:6} {margin:6.2f}")


def sweep(sizes, grid):
    points = [dict(sizes, **{role: value for role, value in zip(grid, values)})
              for values in itertools.product(*grid.values())]

    def measure(point):
        make = lambda scale: lsup(point, scale)
        row = [simulate(make(1.0), "zs_lsup_1", corner) for corner in ("ss", "skew")]
        limits = [keeper_limit(make, "zs_lsup_1", corner) for corner in ("ss", "skew")]
        return row, limits

    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(measure, points))

    print(" ".join(f"{role:>14}" for role in grid)
          + "  ss_rise ss_fall skew_rise skew_fall ss_limit skew_limit")
    for point, (row, limits) in zip(points, rows):
        sizes_text = " ".join(f"{point[role][0]:10.2f} x{point[role][1]:<2}" for role in grid)
        print(f"{sizes_text}  {number(row[0]['rise_ps']):>7} {number(row[0]['fall_ps']):>7} "
              f"{number(row[1]['rise_ps']):>9} {number(row[1]['fall_ps']):>9} "
              f"{limits[0]:8.2f} {limits[1]:10.2f}")


def bench(path, corner, sizes):
    title, body = Path(path).read_text().split("\n", 1)
    deck = title + "\n" + header(corner) + lsup(sizes) + body
    for name, value in figures(ngspice(deck)).items():
        print(f"{name} = {value:g}")


def main():
    parser = argparse.ArgumentParser(prog="python -m zarva_lift.char.sizing")
    parser.add_argument("--sweep", choices=["core", "output", "input"])
    parser.add_argument("--bench", help="run a signoff bench deck on the schematic cell")
    parser.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    args = parser.parse_args()

    if args.bench:
        bench(args.bench, args.corner, SIZES)
    elif args.sweep == "core":
        sweep(SIZES, {
            "pull_down": [(1.5, 1), (2.0, 1), (2.2, 1), (2.4, 1), (2.5, 1), (2.4, 2), (3.0, 2)],
            "keeper": [(0.3, 1), (0.35, 1), (0.4, 1)],
        })
    elif args.sweep == "output":
        sweep(SIZES, {
            "output_n": [(0.5, 1), (0.8, 1), (1.0, 1), (1.5, 1)],
            "output_p": [(0.8, 1), (1.2, 1), (1.5, 1), (2.0, 1)],
        })
    elif args.sweep == "input":
        sweep(SIZES, {
            "input_n": [(0.3, 1), (0.42, 1), (0.6, 1)],
            "input_p": [(0.42, 1), (0.64, 1), (1.0, 1), (1.3, 1)],
        })
    else:
        report(SIZES)


if __name__ == "__main__":
    main()
