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
    "ff": {"process": "mos_ff", "vdd": 1.32, "vddh": 3.6, "temp": -40},
    "fs": {"process": "mos_fs", "vdd": 1.08, "vddh": 3.0, "temp": 125},
    "skew": {"process": "mos_ss", "vdd": 1.08, "vddh": 3.6, "temp": -40},
    "skew_sf": {"process": "mos_sf", "vdd": 1.08, "vddh": 3.6, "temp": -40},
}
TIMING_CORNERS = ("ss", "tt", "skew", "skew_sf")
WRITE_CORNERS = ("ss", "skew", "skew_sf")
POWER_CORNERS = ("tt", "ff", "fs", "ss", "skew", "skew_sf")
RAMPS = {"10us": 10e-6, "10ms": 10e-3}
SETTLE = 1e-3

# total width in um, fingers and optionally length in um
SIZES = {
    "pull_down": (3.9, 2),
    "pull_down_na": (3.9, 2),
    "keeper": (0.3, 1),
    "latch": (0.3, 1, 0.45),
    "output_n": (0.8, 2),
    "output_p": (1.12, 2),

    # for the other input stage and keepers
    "input_n": (0.3, 1),
    "input_p": (1.0, 1),
    "pull_up": (0.3, 1),
}
STAGE = "inverter"
KEEPER = "half_latch"

PREVIOUS_SIZES = dict(SIZES, pull_down=(2.4, 1), pull_down_na=(2.4, 1), output_n=(0.8, 1), output_p=(1.2, 1))

# name, drain gate source bulk, model, length in um, role, width factor
STAGES = {
    "inverter": [
        ("XMP0", "A_N A VDD VDD", "sg13_lv_pmos", 0.13, "input_p", 1),
        ("XMN0", "A_N A VSS VSS", "sg13_lv_nmos", 0.13, "input_n", 1),
        ("XMN1", "NB A VSS VSS", "sg13_hv_nmos", 0.45, "pull_down", 1),
        ("XMN2", "NA A_N VSS VSS", "sg13_hv_nmos", 0.45, "pull_down_na", 1),
    ],
    "common_gate": [
        ("XMN1", "NB A VSS VSS", "sg13_hv_nmos", 0.45, "pull_down", 1),
        ("XMN2", "NA VDD A VSS", "sg13_hv_nmos", 0.45, "pull_down_na", 1),
    ],
}

KEEPER_PAIR = [
    ("XMP1", "NA NB VDDH VDDH", "sg13_hv_pmos", 0.40, "keeper", 1),
    ("XMP2", "NB NA VDDH VDDH", "sg13_hv_pmos", 0.40, "keeper", 1),
]
KEEPERS = {
    "pmos": KEEPER_PAIR,
    "half_latch": KEEPER_PAIR + [("XMN4", "NA NB VSS VSS", "sg13_hv_nmos", 1.0, "latch", 1)],
    "asymmetric": [
        ("XMP1", "NA NB VDDH VDDH", "sg13_hv_pmos", 0.40, "keeper", 1),
        ("XMP2", "NB NA VDDH VDDH", "sg13_hv_pmos", 0.40, "keeper", 2),
    ],
    "x_pull_up": KEEPER_PAIR + [("XMP4", "NB X VDDH VDDH", "sg13_hv_pmos", 0.40, "pull_up", 1)],
}

OUTPUT = [
    ("XMP3", "X NB VDDH VDDH", "sg13_hv_pmos", 0.40, "output_p", 1),
    ("XMN3", "X NB VSS VSS", "sg13_hv_nmos", 0.45, "output_n", 1),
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

# one full period of A, each edge up to the next one
WINDOWS = {"q_rise": (1e-9, 11e-9), "q_fall": (11e-9, 21e-9), "energy": (1e-9, 21e-9)}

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
let delivered = -(v(vdd) * i(vdd) + v(vddh) * i(vddh) + v(a) * i(va))
let into_a = -i(va)
meas tran q_rise integ into_a from=1n to=11n
meas tran q_fall integ i(va) from=11n to=21n
meas tran energy integ delivered from=1n to=21n
.endc
"""

# VDD and A stay at 0 V while VDDH ramps up
POWER_UP = """\
VDD VDD 0 0
VDDH VDDH 0 PWL(0 0 {ramp} {vddh})
VSS VSS 0 0
VA A 0 0
CL X 0 10f
.control
set num_threads=1
* trapezoidal integration leaves the leakage after the ramp off by several times, gear does not
option method=gear
tran {step} {end} 0 {step}
meas tran x_end find v(x) at={end}
meas tran nb_end find v(xdut.nb) at={end}
meas tran na_end find v(xdut.na) at={end}
meas tran iddh_end find i(vddh) at={end}
.endc
"""


class MeasureError(RuntimeError):
    pass


def lsup(sizes, keeper_scale=1.0, stage=STAGE, keeper=KEEPER):
    lines = [".subckt zs_lsup_1 A X VDD VDDH VSS"]
    for name, nodes, model, length, role, factor in STAGES[stage] + KEEPERS[keeper] + OUTPUT:
        width, fingers, *drawn = sizes[role]
        width *= factor
        if role == "keeper":
            width *= keeper_scale
        if drawn:
            length = drawn[0]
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


def transient(subckt, cell, corner):
    deck = (f"* {cell} at {corner}\n" + header(corner) + ".param tramp={100e-12 / 0.6}\n"
            + subckt + INSTANCES[cell] + "\n" + STIMULUS + MEASURES + ".end\n")
    return ngspice(deck)


def levels(values, corner):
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


def simulate(subckt, cell, corner):
    return levels(figures(transient(subckt, cell, corner)), corner)


def integral(output, name):
    # ngspice prints 0 for an integral whose window misses the run, so the window is checked as well
    start, stop = WINDOWS[name]
    match = re.search(rf"^\s*{name}\s+=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", output, re.M)
    if match is None:
        raise MeasureError(f"ngspice printed no {name}")
    try:
        value, begin, end = (float(text) for text in match.groups())
    except ValueError:
        raise MeasureError(f"unreadable {name}: {match.group(0).strip()}") from None
    if not math.isfinite(value) or not math.isclose(begin, start, rel_tol=1e-3) \
            or not math.isclose(end, stop, rel_tol=1e-3):
        raise MeasureError(f"bad {name}: {match.group(0).strip()}")
    return value


# kit cells that drive A, inverting, with their spare inputs tied high
DRIVERS = {
    "ideal": None,
    "sg13g2_inv_1": "Xdrive A AIN VDD VSS sg13g2_inv_1",
    "sg13g2_nand4_1": "Xdrive A AIN VDD VDD VDD VDD VSS sg13g2_nand4_1",
}
DRIVER_CORNERS = ("ss", "skew", "skew_sf")


def driven(subckt, driver, corner):
    """A to X through one of DRIVERS; an inverting driver gets the inverted stimulus."""
    line = DRIVERS[driver]
    stimulus = STIMULUS
    if line:
        stimulus = stimulus.replace("VA A 0 PWL(0 0 1n 0 {1n + tramp} {vdd} 11n {vdd} {11n + tramp} 0)",
                                    "VA AIN 0 PWL(0 {vdd} 1n {vdd} {1n + tramp} 0 11n 0 {11n + tramp} {vdd})")
        stimulus = f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n{line}\n" + stimulus
    deck = (f"* zs_lsup_1 driven by {driver} at {corner}\n" + header(corner) + ".param tramp={100e-12 / 0.6}\n"
            + subckt + INSTANCES["zs_lsup_1"] + "\n" + stimulus + MEASURES + ".end\n")
    return levels(figures(ngspice(deck)), corner)


def cycle(subckt, corner):
    output = transient(subckt, "zs_lsup_1", corner)
    result = levels(figures(output), corner)
    result["q_rise_fc"] = integral(output, "q_rise") * 1e15
    result["q_fall_fc"] = integral(output, "q_fall") * 1e15
    result["energy_fj"] = integral(output, "energy") * 1e15
    return result


def power_up(subckt, corner, ramp):
    vddh = CORNERS[corner]["vddh"]
    end = ramp + SETTLE
    deck = (f"* zs_lsup_1 power-up at {corner}, VDDH ramp {ramp:g} s\n" + header(corner) + subckt
            + INSTANCES["zs_lsup_1"] + "\n" + POWER_UP.format(ramp=ramp, vddh=vddh, step=ramp / 100, end=end)
            + ".end\n")
    values = figures(ngspice(deck))
    missing = [name for name in ("x_end", "nb_end", "na_end", "iddh_end") if name not in values]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")

    x = values["x_end"]
    if x < 0.1 * vddh:
        state = "low"
    elif x > 0.9 * vddh:
        state = "high"
    else:
        state = "mid"
    return {"state": state, "x_v": x, "nb_v": values["nb_end"], "na_v": values["na_end"],
            "iddh_ua": -values["iddh_end"] * 1e6}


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


def size_text(size):
    text = f"{size[0]:5.2f} x{size[1]}"
    return text + (f" L{size[2]}" if len(size) > 2 else "")


def maker(sizes, stage=STAGE, keeper=KEEPER):
    return lambda scale=1.0: lsup(sizes, scale, stage, keeper)


def report(sizes, stage, keeper):
    designs = {"zs_lsup_1": maker(sizes, stage, keeper), "sg13g2_LevelUp": levelup}
    runs = [(cell, corner) for cell in designs for corner in TIMING_CORNERS]
    pairs = [(cell, corner) for cell in designs for corner in WRITE_CORNERS]
    with ThreadPoolExecutor(JOBS) as pool:
        results = pool.map(lambda run: simulate(designs[run[0]](1.0), *run), runs)
        margins = pool.map(lambda run: keeper_limit(designs[run[0]], *run), pairs)
        results, margins = list(results), list(margins)

    print(f"input stage {stage}, keeper {keeper}")
    roles = dict.fromkeys(device[4] for device in STAGES[stage] + KEEPERS[keeper] + OUTPUT)
    for role in roles:
        print(f"{role:10} W {size_text(sizes[role])}")
    print()
    print("cell            corner  rise_ps  fall_ps  rise_slew  fall_slew  high_gap_mv  low_mv  writes")
    for (cell, corner), result in zip(runs, results):
        print(f"{cell:15} {corner:6} {number(result['rise_ps']):>8} {number(result['fall_ps']):>8} "
              f"{number(result['rise_slew_ps']):>10} {number(result['fall_slew_ps']):>10} "
              f"{result['high_gap_mv']:12.3f} {result['low_mv']:7.3f}  {result['writes']}")
    print()
    print("cell            corner  keeper_limit (times the drawn keeper W)")
    for (cell, corner), margin in zip(pairs, margins):
        print(f"{cell:15} {corner:6} {margin:6.2f}")


def sweep(sizes, grid, stage, keeper):
    points = [dict(sizes, **{role: value for role, value in zip(grid, values)})
              for values in itertools.product(*grid.values())]

    def measure(point):
        make = maker(point, stage, keeper)
        row = [simulate(make(1.0), "zs_lsup_1", corner) for corner in ("ss", "skew")]
        limits = [keeper_limit(make, "zs_lsup_1", corner) for corner in ("ss", "skew")]
        return row, limits

    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(measure, points))

    print(f"input stage {stage}, keeper {keeper}")
    print(" ".join(f"{role:>14}" for role in grid)
          + "  ss_rise ss_fall ss_rise_slew ss_fall_slew skew_rise skew_fall ss_limit skew_limit")
    for point, (row, limits) in zip(points, rows):
        sizes_text = " ".join(f"{size_text(point[role]):>14}" for role in grid)
        print(f"{sizes_text}  {number(row[0]['rise_ps']):>7} {number(row[0]['fall_ps']):>7} "
              f"{number(row[0]['rise_slew_ps']):>12} {number(row[0]['fall_slew_ps']):>12} "
              f"{number(row[1]['rise_ps']):>9} {number(row[1]['fall_ps']):>9} "
              f"{limits[0]:8.2f} {limits[1]:10.2f}")


STUDY = {
    "common_gate": maker(SIZES, "common_gate", "half_latch"),
    "inverter": maker(SIZES, "inverter", "half_latch"),
    "previous": maker(PREVIOUS_SIZES, "inverter", "pmos"),
}

KEEPER_STUDY = {
    "previous": maker(PREVIOUS_SIZES, "inverter", "pmos"),
    "pmos": maker(SIZES, STAGE, "pmos"),
    "asymmetric": maker(SIZES, STAGE, "asymmetric"),
    "x_pull_up": maker(SIZES, STAGE, "x_pull_up"),
    "half_latch": maker(SIZES, STAGE, "half_latch"),
}


def volts(value):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(value, 2) + 0.0:.2f}"


def settled(result):
    return f"{result['state']:4} {volts(result['x_v']):>5} V {result['iddh_ua'] * 1e3:8.3g} nA"


def study_input():
    runs = [(design, corner) for design in STUDY for corner in WRITE_CORNERS]
    with ThreadPoolExecutor(JOBS) as pool:
        cycles = [pool.submit(cycle, STUDY[design](), corner) for design, corner in runs]
        limits = [pool.submit(keeper_limit, STUDY[design], "zs_lsup_1", corner) for design, corner in runs]
        ups = [[pool.submit(power_up, STUDY[design](), corner, ramp) for ramp in RAMPS.values()]
               for design, corner in runs]
        cycles = [job.result() for job in cycles]
        limits = [job.result() for job in limits]
        ups = [[job.result() for job in row] for row in ups]

    print("stage        corner  rise_ps fall_ps limit q_rise_fc q_fall_fc energy_fj  "
          + "  ".join(f"power-up {name:15}" for name in RAMPS))
    for (design, corner), result, limit, row in zip(runs, cycles, limits, ups):
        print(f"{design:12} {corner:7} {number(result['rise_ps']):>7} {number(result['fall_ps']):>7} {limit:5.2f} "
              f"{result['q_rise_fc']:9.1f} {result['q_fall_fc']:9.1f} {result['energy_fj']:9.1f}  "
              + "  ".join(settled(up) for up in row))


def study_drivers():
    designs = {"inverter": maker(SIZES, "inverter", "half_latch"), "common_gate": maker(SIZES, "common_gate", "half_latch")}
    runs = [(design, driver, corner) for design in designs for driver in DRIVERS for corner in DRIVER_CORNERS]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda run: driven(designs[run[0]](), run[1], run[2]), runs))
    print("stage        driver          corner  rise_ps fall_ps writes")
    for (design, driver, corner), result in zip(runs, results):
        print(f"{design:12} {driver:15} {corner:7} {number(result['rise_ps']):>7} {number(result['fall_ps']):>7} {result['writes']}")


def study_power():
    runs = [(design, corner, ramp) for design in KEEPER_STUDY for corner in POWER_CORNERS for ramp in RAMPS]
    with ThreadPoolExecutor(JOBS) as pool:
        ups = pool.map(lambda run: power_up(KEEPER_STUDY[run[0]](), run[1], RAMPS[run[2]]), runs)
        timing = pool.map(lambda design: simulate(KEEPER_STUDY[design](), "zs_lsup_1", "ss"), KEEPER_STUDY)
        limits = pool.map(lambda design: keeper_limit(KEEPER_STUDY[design], "zs_lsup_1", "skew_sf"), KEEPER_STUDY)
        ups, timing, limits = list(ups), list(timing), list(limits)

    print("keeper       corner  ramp  X     X_v   NB_v  NA_v  iddh_na")
    for (design, corner, ramp), result in zip(runs, ups):
        print(f"{design:12} {corner:7} {ramp:5} {result['state']:4} {volts(result['x_v']):>5} "
              f"{volts(result['nb_v']):>5} {volts(result['na_v']):>5} {result['iddh_ua'] * 1e3:8.3g}")
    print()
    print("keeper       ss_rise ss_fall skew_sf_limit")
    for design, result, limit in zip(KEEPER_STUDY, timing, limits):
        print(f"{design:12} {number(result['rise_ps']):>7} {number(result['fall_ps']):>7} {limit:13.2f}")


def bench(path, corner, make):
    title, body = Path(path).read_text().split("\n", 1)
    deck = title + "\n" + header(corner) + make() + body
    for name, value in figures(ngspice(deck)).items():
        print(f"{name} = {value:g}")


def main():
    parser = argparse.ArgumentParser(prog="python -m zarva_lift.char.sizing")
    parser.add_argument("--sweep", choices=["core", "output", "input", "latch", "na"])
    parser.add_argument("--study", choices=["input", "power", "drivers"])
    parser.add_argument("--bench", help="run a signoff bench deck on the schematic cell")
    parser.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    parser.add_argument("--stage", choices=sorted(STAGES))
    parser.add_argument("--keeper", default=KEEPER, choices=sorted(KEEPERS))
    args = parser.parse_args()

    # the input inverter sweep only means something on the inverter stage
    stage = args.stage or ("inverter" if args.sweep == "input" else STAGE)

    if args.bench:
        bench(args.bench, args.corner, maker(SIZES, stage, args.keeper))
    elif args.study == "input":
        study_input()
    elif args.study == "power":
        study_power()
    elif args.study == "drivers":
        study_drivers()
    elif args.sweep == "core":
        sweep(SIZES, {
            "pull_down": [(2.4, 1), (2.4, 2), (3.0, 2), (3.6, 2), (3.9, 1), (3.9, 2), (4.8, 2)],
            "keeper": [(0.3, 1), (0.35, 1), (0.4, 1)],
        }, stage, args.keeper)
    elif args.sweep == "na":
        sweep(SIZES, {
            "pull_down_na": [(3.0, 2), (3.6, 2), (3.9, 2), (4.2, 2)],
        }, stage, args.keeper)
    elif args.sweep == "output":
        sweep(SIZES, {
            "output_n": [(0.5, 1), (0.8, 1), (1.0, 1), (1.5, 1)],
            "output_p": [(0.8, 1), (1.2, 1), (1.5, 1), (2.0, 1)],
        }, stage, args.keeper)
    elif args.sweep == "input":
        sweep(SIZES, {
            "input_n": [(0.3, 1), (0.42, 1), (0.6, 1)],
            "input_p": [(0.42, 1), (0.64, 1), (1.0, 1), (1.3, 1)],
        }, stage, args.keeper)
    elif args.sweep == "latch":
        sweep(SIZES, {
            "latch": [(0.3, 1, 0.45), (0.3, 1, 1.0), (0.3, 1, 2.0), (0.6, 1, 0.45), (1.0, 1, 0.45)],
        }, stage, args.keeper)
    else:
        report(SIZES, stage, args.keeper)


if __name__ == "__main__":
    main()
