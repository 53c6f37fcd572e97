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


def ngspice(deck, folder=None):
    """Output of one single-threaded run in a folder of its own: a given one, which is kept, or a scratch
    one, which is removed after a run that succeeds."""
    scratch = folder is None
    if scratch:
        SCRATCH.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="run_", dir=SCRATCH))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=KIT.name, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    if scratch:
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


def window(output, name, start, stop):
    # ngspice prints 0 for an integral whose window misses the run, so the window is checked as well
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


def integral(output, name):
    return window(output, name, *WINDOWS[name])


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
    if size is None:
        return "left out"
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


# the isolation cells: each device's total width in um and fingers
ISOLO_SIZES = {
    "MP0": (0.3, 1), "MN0": (0.3, 1),
    "MP1": (1.0, 1), "MN1": (0.5, 1),
    "MP2": (1.0, 1), "MP3": (1.0, 1), "MN2": (0.5, 1), "MN3": (0.5, 1),
    "MP4": (0.3, 1), "MN4": (0.3, 1),
    "MN5": (0.3, 1),
    "MC1": (0.8, 1), "MC2": (2.0, 1),
}
HVISOLO_SIZES = {
    "MN1": (0.6, 1), "MN2": (0.6, 1), "MP1": (0.56, 1), "MP2": (0.56, 1),
    "MN3": (0.8, 2), "MP3": (1.12, 2),
}
ISOLO_START = dict(ISOLO_SIZES, MP1=(0.5, 1), MN1=(0.3, 1), MC1=None, MC2=None)
HVISOLO_START = dict(HVISOLO_SIZES, MP1=(0.3, 1), MP2=(0.3, 1), MN3=(0.4, 1), MP3=(0.56, 1))

# name, drain gate source bulk, model, length in um
ISOLO_DEVICES = [
    ("MP0", "ISO ISO_N VDD VDD", "sg13_hv_pmos", 0.40),
    ("MN0", "ISO ISO_N VSS VSS", "sg13_hv_nmos", 0.45),
    ("MP1", "A_N A VDD VDD", "sg13_lv_pmos", 0.13),
    ("MN1", "A_N A VSS VSS", "sg13_lv_nmos", 0.13),
    ("MP3", "XP ISO VDD VDD", "sg13_lv_pmos", 0.13),
    ("MP2", "X A_N XP VDD", "sg13_lv_pmos", 0.13),
    ("MN2", "X A_N VSS VSS", "sg13_lv_nmos", 0.13),
    ("MN3", "X ISO VSS VSS", "sg13_lv_nmos", 0.13),
    ("MP4", "ISOH ISO_N VDDH VDDH", "sg13_hv_pmos", 0.40),
    ("MN4", "ISOH ISO_N VSS VSS", "sg13_hv_nmos", 0.45),
    ("MN5", "X ISOH VSS VSS", "sg13_hv_nmos", 0.45),
    ("MC1", "ISO VDD ISO VSS", "sg13_hv_nmos", 1.70),
    ("MC2", "VSS ISO VSS VSS", "sg13_hv_nmos", 1.00),
]
# A on the upper nmos of the stack, so that the inner node is already low while EN is high
HVISOLO_DEVICES = [
    ("MN1", "X_N A S VSS", "sg13_hv_nmos", 0.45),
    ("MN2", "S EN VSS VSS", "sg13_hv_nmos", 0.45),
    ("MP1", "X_N A VDDH VDDH", "sg13_hv_pmos", 0.40),
    ("MP2", "X_N EN VDDH VDDH", "sg13_hv_pmos", 0.40),
    ("MP3", "X X_N VDDH VDDH", "sg13_hv_pmos", 0.40),
    ("MN3", "X X_N VSS VSS", "sg13_hv_nmos", 0.45),
]

# ports, devices and the supplies of A, the enable and X; the enable is ISO_N of zs_isolo_1 and B of the kit's and2
GATES = {
    "zs_isolo_1": ("A ISO_N X VDD VDDH VSS", ISOLO_DEVICES, ("vdd", "vddh", "vdd")),
    "zs_hvisolo_1": ("A EN X VDD VDDH VSS", HVISOLO_DEVICES, ("vddh", "vddh", "vddh")),
    "sg13g2_and2_1": ("X A B VDD VSS", None, ("vdd", "vdd", "vdd")),
}
KIT_AND2 = "sg13g2_and2_1"
GATE_CORNERS = ("ss", "tt")
FORCED = 1e-6


def gate(cell, sizes):
    ports, devices, _ = GATES[cell]
    lines = [f".subckt {cell} {ports}"]
    for name, nodes, model, length in devices:
        if sizes[name] is None:
            continue
        width, fingers = sizes[name]
        lines.append(f"X{name} {nodes} {model} w={width:.4f}u l={length}u ng={fingers}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def and2():
    return f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"


def instance(cell, name, a, enable, x, vdd, vddh):
    if cell == KIT_AND2:
        return f"{name} {x} {a} {enable} {vdd} VSS {cell}\n"
    return f"{name} {a} {enable} {x} {vdd} {vddh} VSS {cell}\n"


def levels_of(cell, corner):
    return [CORNERS[corner][supply] for supply in GATES[cell][2]]


# A rises at 1 ns and 21 ns and falls at 11 ns with the enable high, then the enable falls at 31 ns and rises at 41 ns
GATE_TRANSIENT = """\
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VSS VSS 0 0
VA A 0 PWL(0 0 1n 0 {a_up} {a} 11n {a} {a_down} 0 21n 0 {a_again} {a})
VEN EN 0 PWL(0 {enable} 31n {enable} {enable_down} 0 41n 0 {enable_up} {enable})
CL X 0 10f
.control
set num_threads=1
tran 1p 51n 0 10p
meas tran rise trig v(a) val={half_a} rise=1 targ v(x) val={half_x} rise=1
meas tran fall trig v(a) val={half_a} fall=1 targ v(x) val={half_x} fall=1
meas tran rise_slew trig v(x) val={low_x} rise=1 targ v(x) val={high_x} rise=1
meas tran fall_slew trig v(x) val={high_x} fall=1 targ v(x) val={low_x} fall=1
meas tran enable_fall trig v(en) val={half_enable} fall=1 td=30n targ v(x) val={half_x} fall=1 td=30n
meas tran enable_rise trig v(en) val={half_enable} rise=1 td=30n targ v(x) val={half_x} rise=1 td=30n
meas tran x_high find v(x) at=10.9n
meas tran x_low find v(x) at=20.9n
meas tran x_isolated find v(x) at=40.9n
meas tran x_released find v(x) at=50.9n
let from_vdd = -v(vdd) * i(vdd)
let from_vddh = -v(vddh) * i(vddh)
meas tran energy_vdd integ from_vdd from=1n to=21n
meas tran energy_vddh integ from_vddh from=1n to=21n
.endc
"""
GATE_WINDOW = (1e-9, 21e-9)

# (A, enable) in every static input state
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def state_name(state):
    return f"a{state[0]}_en{state[1]}"


def gate_transient(cell, corner):
    a, enable, x = levels_of(cell, corner)
    tramp = 100e-12 / 0.6
    return instance(cell, "Xdut", "A", "EN", "X", "VDD", "VDDH") + GATE_TRANSIENT.format(
        vdd=CORNERS[corner]["vdd"], vddh=CORNERS[corner]["vddh"], a=a, enable=enable,
        a_up=1e-9 + tramp, a_down=11e-9 + tramp, a_again=21e-9 + tramp,
        enable_down=31e-9 + tramp, enable_up=41e-9 + tramp,
        half_a=a / 2, half_enable=enable / 2, half_x=x / 2, low_x=0.2 * x, high_x=0.8 * x)


def gate_static(cell, corner):
    """One copy for each input state and one for the clamp, each on supplies of its own, at one operating point."""
    a, enable, _ = levels_of(cell, corner)
    vdd, vddh = CORNERS[corner]["vdd"], CORNERS[corner]["vddh"]
    lines = ["VSS VSS 0 0"]
    for state in STATES:
        name = state_name(state)
        lines += [f"VDD_{name} VDD_{name} 0 {vdd}", f"VDDH_{name} VDDH_{name} 0 {vddh}",
                  f"VA_{name} A_{name} 0 {a * state[0]}", f"VEN_{name} EN_{name} 0 {enable * state[1]}",
                  instance(cell, f"X{name}", f"A_{name}", f"EN_{name}", f"X_{name}", f"VDD_{name}", f"VDDH_{name}")]

    # VDD at 0 V, A and the enable low, the current forced into X
    if cell != KIT_AND2:
        lines += ["VDD_CLAMP VDD_CLAMP 0 0", f"VDDH_CLAMP VDDH_CLAMP 0 {vddh}", f"IX 0 X_CLAMP {FORCED}",
                  instance(cell, "XCLAMP", "VSS", "VSS", "X_CLAMP", "VDD_CLAMP", "VDDH_CLAMP")]

    lines += [".control", "set num_threads=1", "op"]
    for state in STATES:
        name = state_name(state)
        lines += [f"let leak_vdd_{name} = -i(vdd_{name})", f"let leak_vddh_{name} = -i(vddh_{name})",
                  f"print leak_vdd_{name} leak_vddh_{name}"]
    if cell != KIT_AND2:
        lines += ["let x_clamp = v(x_clamp)", "print x_clamp"]
    lines.append(".endc")
    return "\n".join(line.rstrip("\n") for line in lines) + "\n"


def gate_deck(cell, subckt, corner, kind):
    body = gate_static(cell, corner) if kind == "static" else gate_transient(cell, corner)
    return f"* {cell} {kind} at {corner}\n" + header(corner) + subckt + body + ".end\n"


def needed(values, names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]


def largest(named):
    """(value, name) of the largest entry. None, a delay that never happened, counts as larger than any number."""
    for name, value in named.items():
        if value is None:
            return None, name
    name = max(named, key=named.get)
    return named[name], name


def gate_timing(cell, subckt, corner):
    output = ngspice(gate_deck(cell, subckt, corner, "transient"))
    values = figures(output)
    x = levels_of(cell, corner)[2]
    high, low, isolated, released = needed(values, ("x_high", "x_low", "x_isolated", "x_released"))
    result = {
        "works": min(high, released) > 0.9 * x and max(low, isolated) < 0.1 * x,
        "energy_vdd_fj": window(output, "energy_vdd", *GATE_WINDOW) * 1e15,
        "energy_vddh_fj": window(output, "energy_vddh", *GATE_WINDOW) * 1e15,
    }
    for name in ("rise", "fall", "rise_slew", "fall_slew", "enable_fall", "enable_rise"):
        result[name + "_ps"] = values[name] * 1e12 if name in values else None
    result["a_ps"], result["a_edge"] = largest({"rise": result["rise_ps"], "fall": result["fall_ps"]})
    result["enable_ps"], result["enable_edge"] = largest(
        {"fall": result["enable_fall_ps"], "rise": result["enable_rise_ps"]})
    both = None not in (result["a_ps"], result["enable_ps"])
    result["ratio"] = result["enable_ps"] / result["a_ps"] if both else None
    return result


def gate_leakage(cell, subckt, corner):
    values = figures(ngspice(gate_deck(cell, subckt, corner, "static")))
    result = {"clamp_mv": None if cell == KIT_AND2 else needed(values, ["x_clamp"])[0] * 1e3}
    for supply in ("vdd", "vddh"):
        currents = needed(values, [f"leak_{supply}_{state_name(state)}" for state in STATES])
        result[f"leak_{supply}_na"] = {state: current * 1e9 for state, current in zip(STATES, currents)}
        result[f"leak_{supply}_mean_na"] = sum(currents) / len(currents) * 1e9

    # the worst state draws the most power from both supplies together
    vdd, vddh = CORNERS[corner]["vdd"], CORNERS[corner]["vddh"]
    power = {state_name(state): result["leak_vdd_na"][state] * vdd + result["leak_vddh_na"][state] * vddh
             for state in STATES}
    result["worst_nw"], result["worst_state"] = largest(power)
    result["mean_nw"] = sum(power.values()) / len(power)
    return result


ISOLO_STUDY = {
    "drawn": ISOLO_SIZES,
    "no capacitors, MP1 0.5, MN1 0.3": ISOLO_START,
    "MP0 0.45": dict(ISOLO_SIZES, MP0=(0.45, 1)),
    "MN5 0.45": dict(ISOLO_SIZES, MN5=(0.45, 1)),
    "NOR 1.12/0.74": dict(ISOLO_SIZES, MP2=(1.12, 1), MP3=(1.12, 1), MN2=(0.74, 1)),
}
HVISOLO_STUDY = {
    "start": HVISOLO_START,
    "chosen": HVISOLO_SIZES,
    "output x1": dict(HVISOLO_SIZES, MN3=(0.4, 1), MP3=(0.56, 1)),
    "output x1, MP1/2 0.45": dict(HVISOLO_START, MP1=(0.45, 1), MP2=(0.45, 1)),
    "MP1/2 0.30": dict(HVISOLO_SIZES, MP1=(0.3, 1), MP2=(0.3, 1)),
    "MP1 0.56, MP2 0.30": dict(HVISOLO_SIZES, MP2=(0.3, 1)),
    "MN1/2 0.80": dict(HVISOLO_SIZES, MN1=(0.8, 1), MN2=(0.8, 1)),
}


def energy(value):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(value, 1) + 0.0:.1f}"


def gate_study(cell, chosen, study):
    designs = {name: gate(cell, sizes) for name, sizes in study.items()}
    designs[KIT_AND2] = and2()
    runs = [(name, corner) for name in designs for corner in GATE_CORNERS]

    def measure(run):
        name, corner = run
        subject = KIT_AND2 if name == KIT_AND2 else cell
        return gate_timing(subject, designs[name], corner), gate_leakage(subject, designs[name], corner)

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(measure, runs))

    print(f"{cell}, chosen sizes")
    print("  ".join(f"{device} {size_text(size)}" for device, size in chosen.items()))
    for name, sizes in study.items():
        changed = [device for device in sizes if sizes[device] != chosen[device]]
        if changed:
            print(f"{name:22} " + ", ".join(f"{device} {size_text(sizes[device])}" for device in changed))
    print()
    print("design                 corner  rise_ps fall_ps rise_slew fall_slew en_fall en_rise ratio "
          "vdd_fj vddh_fj leak_vdd_na leak_vddh_na worst_nw worst_state clamp_mv works")
    for (name, corner), (timing, static) in zip(runs, results):
        ratio = "fail" if timing["ratio"] is None else f"{timing['ratio']:.2f}"
        clamp = "-" if static["clamp_mv"] is None else f"{static['clamp_mv']:.2f}"
        print(f"{name:22} {corner:6} {number(timing['rise_ps']):>8} {number(timing['fall_ps']):>7} "
              f"{number(timing['rise_slew_ps']):>9} {number(timing['fall_slew_ps']):>9} "
              f"{number(timing['enable_fall_ps']):>7} {number(timing['enable_rise_ps']):>7} {ratio:>5} "
              f"{energy(timing['energy_vdd_fj']):>6} {energy(timing['energy_vddh_fj']):>7} "
              f"{static['leak_vdd_mean_na']:11.3g} {static['leak_vddh_mean_na']:12.3g} "
              f"{static['worst_nw']:8.3g} {static['worst_state']:>11} {clamp:>8} {timing['works']}")


def bench(path, corner, make):
    title, body = Path(path).read_text().split("\n", 1)
    cells = make()
    for cell, sizes in (("zs_isolo_1", ISOLO_SIZES), ("zs_hvisolo_1", HVISOLO_SIZES)):
        if cell in body:
            cells += gate(cell, sizes)
    if KIT_AND2 in body:
        cells += and2()
    deck = title + "\n" + header(corner) + cells + body
    for name, value in figures(ngspice(deck)).items():
        print(f"{name} = {value:g}")


def main():
    parser = argparse.ArgumentParser(prog="python -m zarva_lift.char.sizing")
    parser.add_argument("--sweep", choices=["core", "output", "input", "latch", "na"])
    parser.add_argument("--study", choices=["input", "power", "drivers", "isolo", "hvisolo"])
    parser.add_argument("--bench", help="run a signoff bench deck on the schematic cells")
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
    elif args.study == "isolo":
        gate_study("zs_isolo_1", ISOLO_SIZES, ISOLO_STUDY)
    elif args.study == "hvisolo":
        gate_study("zs_hvisolo_1", HVISOLO_SIZES, HVISOLO_STUDY)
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
