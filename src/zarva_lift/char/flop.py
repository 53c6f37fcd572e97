import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .sizing import CORNERS, JOBS, KIT, STEPS, MeasureError, figures, header, ngspice, number

ROOT = Path(__file__).resolve().parents[3]
SCHEMATIC = ROOT / "cells" / "zs_lsdfrbp_1.cdl"
STUDY_CORNERS = ("tt", "ss", "skew", "skew_sf")
VDD_RANGE = (0.6, 1.08)
HOLD_RANGE_NS = (0.0, 3.0)

# D is 1, 0, 1 at the CLK edges of 3, 13 and 23 ns; RESET_B is low from 32 to 35 ns while CLK rises at 33 ns with D high
TRANSIENT = """\
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VSS VSS 0 0
.param tramp = {100e-12 / 0.6}
VCLK CLK 0 PULSE(0 {vdd} 3n {tramp} {tramp} {5n - tramp} 10n)
VD D 0 PWL(0 {vdd} 8n {vdd} {8n + tramp} 0 18n 0 {18n + tramp} {vdd})
VR RESET_B 0 PWL(0 0 1n 0 {1n + tramp} {vdd} 32n {vdd} {32n + tramp} 0 35n 0 {35n + tramp} {vdd})
Xdut CLK D RESET_B Q Q_N VDD VDDH VSS zs_lsdfrbp_1
CQ Q 0 10f
.control
set num_threads=1
tran 1p 36n 0 10p
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
meas tran rise trig v(clk) val=$&half rise=1 targ v(q) val=$&halfh rise=1
meas tran fall trig v(clk) val=$&half rise=2 targ v(q) val=$&halfh fall=1
meas tran pulse trig v(xdut.set) val=$&half rise=1 targ v(xdut.set) val=$&half fall=1
meas tran write trig v(xdut.set) val=$&half rise=1 targ v(xdut.l) val=$&halfh rise=1
meas tran q_first find v(q) at=12.9n
meas tran q_second find v(q) at=22.9n
meas tran q_third find v(q) at=31.9n
meas tran q_reset max v(q) from=33.5n to=34.9n
.endc
"""

# Q starts low, D rises 2 ns before the CLK edge at 3 ns and falls {hold} after CLK crosses half of VDD
HOLD = """\
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VSS VSS 0 0
.param tramp = {100e-12 / 0.6}
.param cross = {3n + tramp / 2}
VCLK CLK 0 PWL(0 0 3n 0 {3n + tramp} {vdd})
VD D 0 PWL(0 0 1n 0 {1n + tramp} {vdd} {cross + hold - tramp / 2} {vdd} {cross + hold + tramp / 2} 0)
VR RESET_B 0 PWL(0 0 0.5n 0 {0.5n + tramp} {vdd})
Xdut CLK D RESET_B Q Q_N VDD VDDH VSS zs_lsdfrbp_1
CQ Q 0 10f
.control
set num_threads=1
tran 1p 10n 0 10p
meas tran q_end find v(q) at=9.9n
.endc
"""


# 100 ps edges on CLK every 10 ns and on D every 20 ns, with a reset pulse, for the largest excursion of each lv net
EDGES = """\
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 3n 0.1n 0.1n 4.9n 10n)
VD D 0 PULSE(0 {vdd} 7n 0.1n 0.1n 9.9n 20n)
VR RESET_B 0 PWL(0 0 1n 0 1.1n {vdd} 32n {vdd} 32.1n 0 34n 0 34.1n {vdd})
Xdut CLK D RESET_B Q Q_N VDD VDDH VSS zs_lsdfrbp_1
CQ Q 0 10f
.control
set num_threads=1
tran 1p 40n 0 5p
{measures}
.endc
"""
LV_NETS = ("C1", "C2", "C3", "P_N", "N4", "DB", "DR", "S1", "R1", "SET", "CLR", "RST")

# the kit's NOR with A (next to VDD) switching while B holds its inner node off
KIT_NOR = """\
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VA A 0 PULSE(0 {{vdd}} 3n 0.1n 0.1n 4.9n 10n)
VB B 0 PULSE(0 {{vdd}} 1n 0.1n 0.1n 19n 40n)
Xdut Y A B VDD VSS sg13g2_nor2_1
CY Y 0 5f
.control
set num_threads=1
tran 1p 40n 0 5p
meas tran high_net1 max v(xdut.net1) from=1n to=40n
meas tran low_net1 min v(xdut.net1) from=1n to=40n
.endc
"""


def devices(path=SCHEMATIC):
    """(name, nodes, model, width um, length um, fingers) of every device in the CDL."""
    found = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("M"):
            continue
        fields = line.split()
        values = dict(field.split("=", 1) for field in fields[6:])
        found.append((fields[0], " ".join(fields[1:5]), fields[5], float(values["w"].rstrip("u")),
                      float(values["l"].rstrip("u")), int(values["ng"])))
    if not found:
        raise MeasureError(f"{path} holds no device")
    return found


def subckt(changes=None):
    """The schematic with some devices resized: name -> (width, fingers) or (width, fingers, length), or None
    to leave the device out."""
    changes = changes or {}
    lines = [".subckt zs_lsdfrbp_1 CLK D RESET_B Q Q_N VDD VDDH VSS"]
    for name, nodes, model, width, length, fingers in devices():
        if name in changes and changes[name] is None:
            continue
        if name in changes:
            width, fingers, *rest = changes[name]
            length = rest[0] if rest else length
        lines.append(f"X{name} {nodes} {model} w={width}u l={length}u ng={fingers}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def corner_header(corner, vdd=None):
    text = header(corner)
    if vdd is not None:
        text = re.sub(r"vdd=[0-9.]+ ", f"vdd={vdd} ", text)
    return text


def transient(cell, corner, vdd=None):
    values = figures(ngspice(f"* zs_lsdfrbp_1 at {corner}\n" + corner_header(corner, vdd) + cell + TRANSIENT + ".end\n"))
    vddh = CORNERS[corner]["vddh"]
    missing = [name for name in ("q_first", "q_second", "q_third", "q_reset") if name not in values]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    result = {
        "works": values["q_first"] > 0.9 * vddh and values["q_second"] < 0.1 * vddh
        and values["q_third"] > 0.9 * vddh and values["q_reset"] < 0.1 * vddh,
    }
    for name in ("rise", "fall", "pulse", "write"):
        result[name + "_ps"] = values[name] * 1e12 if name in values else None
    pulse, write = result["pulse_ps"], result["write_ps"]
    result["margin"] = pulse / write if pulse and write else None
    return result


def least_passing(passes, low, high):
    """Least value in [low, high] that passes, by bisection in 8 steps, when passing holds from some value up;
    None if even high fails."""
    if not passes(high):
        return None
    if passes(low):
        return low
    for _ in range(STEPS):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def lowest_vdd(cell, corner):
    """Lowest VDD at which the flip-flop captures both levels and resets."""
    return least_passing(lambda vdd: transient(cell, corner, vdd)["works"], *VDD_RANGE)


def keeps_old_value(cell, corner, hold_ns):
    deck = (f"* zs_lsdfrbp_1 hold at {corner}\n" + corner_header(corner) + f".param hold={hold_ns}n\n" + cell
            + HOLD + ".end\n")
    values = figures(ngspice(deck))
    if "q_end" not in values:
        raise MeasureError("ngspice printed no q_end")
    return values["q_end"] > 0.9 * CORNERS[corner]["vddh"]


def hold_time(cell, corner):
    """Least delay from CLK to a falling D at which the rising D is still captured."""
    return least_passing(lambda hold: keeps_old_value(cell, corner, hold), *HOLD_RANGE_NS)


CHAIN = [f"M{kind}{index}" for kind in "PN" for index in (1, 2, 3)]
OUTPUTS_X2 = {"MP19": (1.12, 2), "MN19": (0.8, 2), "MP20": (1.12, 2), "MN20": (0.8, 2)}


def series_gating(cell):
    """The first gating: two NOR gates whose pmos stacks have an inner node, in place of the pass pmos."""
    lines = []
    for line in cell.splitlines():
        name = line.split()[0] if line.startswith("X") else ""
        if name in ("XMP8", "XMN8", "XMP9", "XMP10"):
            continue
        if name == "XMP6":
            line = line.replace("w=2.0u", "w=0.5u")
        if name == "XMN12":
            line = line.replace("CLR DR VSS", "CLR D VSS")
        if line == ".ends":
            lines += ["XMP9 SET P_N S1 VDD sg13_lv_pmos w=2.0u l=0.13u ng=1",
                      "XMP8 S1 DB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1",
                      "XMP10 CLR P_N R1 VDD sg13_lv_pmos w=2.0u l=0.13u ng=1",
                      "XMP12 R1 D VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1"]
        lines.append(line)
    return "\n".join(lines) + "\n"


def excursion(cell, corner):
    """Largest excursion of any lv net beyond VSS and VDD, over VDD, and the net."""
    # ngspice prints measure names in lower case
    nets = [net.lower() for net in LV_NETS if re.search(rf"\b{net}\b", cell)]
    measures = "\n".join(f"meas tran high_{net} max v(xdut.{net}) from=2n to=40n\n"
                          f"meas tran low_{net} min v(xdut.{net}) from=2n to=40n" for net in nets)
    values = figures(ngspice(f"* zs_lsdfrbp_1 edges at {corner}\n" + corner_header(corner) + cell
                             + EDGES.replace("{measures}", measures) + ".end\n"))
    return worst_excursion(values, nets, CORNERS[corner]["vdd"])


def worst_excursion(values, nets, vdd):
    missing = [f"{side}_{net}" for net in nets for side in ("high", "low") if f"{side}_{net}" not in values]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    ratio, net = max((max(values[f"high_{net}"] - vdd, -values[f"low_{net}"]) / vdd + 1, net) for net in nets)
    return ratio, net


def kit_nor_excursion(corner):
    values = figures(ngspice(f"* sg13g2_nor2_1 edges at {corner}\n" + corner_header(corner)
                             + KIT_NOR.format(kit=KIT) + ".end\n"))
    return worst_excursion(values, ["net1"], CORNERS[corner]["vdd"])


STUDY = {
    "drawn": {},
    "chain L 0.75, no MC1": dict(MC1=None, **{name: (0.3, 1, 0.75) for name in CHAIN}),
    "no MC1": {"MC1": None},
    "chain L 0.13, no MC1": dict(MC1=None, **{name: (0.3, 1, 0.13) for name in CHAIN}),
    "outputs x2": OUTPUTS_X2,
    "reset 3.0": {"MN16": (3.0, 2)},
    "keepers 0.45": {"MP17": (0.45, 1), "MP18": (0.45, 1)},
    "keepers 0.45, reset 3.0": {"MP17": (0.45, 1), "MP18": (0.45, 1), "MN16": (3.0, 2)},
    "pull-downs 3.0": {"MN14": (3.0, 2), "MN15": (3.0, 2)},
    "pulse line pmos 1.0": {name: (1.0, 1) for name in ("MP6", "MP8", "MP9", "MP10")},
}


def print_limits(cell, prefix=""):
    """Lowest VDD that writes at the skew case, and the hold time at ss and tt."""
    with ThreadPoolExecutor(JOBS) as pool:
        lowest = pool.submit(lowest_vdd, cell, "skew")
        holds = {corner: pool.submit(hold_time, cell, corner) for corner in ("ss", "tt")}
        lowest, holds = lowest.result(), {corner: job.result() for corner, job in holds.items()}
    print(f"{prefix}lowest VDD that writes at skew (ss, VDDH 3.6 V, -40 C): {number(lowest, 3)} V")
    for corner, value in holds.items():
        print(f"{prefix}hold time at {corner}: {number(value and value * 1e3)} ps")


def study():
    runs = [(name, corner) for name in STUDY for corner in STUDY_CORNERS]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda run: transient(subckt(STUDY[run[0]]), run[1]), runs))

    print("design                   corner   rise_ps fall_ps pulse_ps write_ps margin works")
    for (name, corner), result in zip(runs, results):
        print(f"{name:24} {corner:8} {number(result['rise_ps']):>7} {number(result['fall_ps']):>7} "
              f"{number(result['pulse_ps']):>8} {number(result['write_ps']):>8} {number(result['margin'], 2):>6} "
              f"{result['works']}")
    print()
    print_limits(subckt())


EXTRACTED = ROOT / "build" / "extracted" / "zs_lsdfrbp_1.spice"
LATCH_NETS = ("l", "l_n")


def without_wiring(text, nets):
    """The extracted netlist less the wiring capacitors that touch any of the nets."""
    kept, dropped = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw") and {name.lower() for name in fields[1:3]} & set(nets):
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise MeasureError(f"no wiring capacitor touches {', '.join(nets)}")
    return "\n".join(kept) + "\n"


def extracted(path=EXTRACTED):
    if not Path(path).exists():
        raise MeasureError(f"no {path}: run signoff extract signoff/zarva.toml zs_lsdfrbp_1 first")
    return Path(path).read_text()


def limits(path=EXTRACTED):
    """print_limits of the extracted cell."""
    print_limits(extracted(path), "extracted, ")


def wiring(path=EXTRACTED):
    """CLK to Q at ss of the extracted cell, with and without the wiring of the latch nodes."""
    text = extracted(path)
    for name, cell in (("extracted", text), ("without the wiring of L and L_N", without_wiring(text, LATCH_NETS))):
        result = transient(cell, "ss")
        print(f"{name:32} rise {number(result['rise_ps'])} ps, fall {number(result['fall_ps'])} ps")


KICKS = {
    "drawn": lambda: subckt(),
    "chain L 0.75, no MC1": lambda: subckt(dict(MC1=None, **{name: (0.3, 1, 0.75) for name in CHAIN})),
    "no MC1": lambda: subckt({"MC1": None}),
    "series-pmos NOR gating": lambda: series_gating(subckt()),
}


def kicks():
    runs = [(name, corner) for name in list(KICKS) + ["sg13g2_nor2_1"] for corner in ("ss", "tt")]

    def measure(run):
        name, corner = run
        return kit_nor_excursion(corner) if name == "sg13g2_nor2_1" else excursion(KICKS[name](), corner)

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(measure, runs))
    print("design                   corner  largest/VDD  net")
    for (name, corner), (ratio, net) in zip(runs, results):
        print(f"{name:24} {corner:6} {ratio:11.3f}  {net}")


def main():
    parser = argparse.ArgumentParser(prog="python -m zarva_lift.char.flop")
    parser.add_argument("--kicks", action="store_true", help="largest excursion of the lv nets on 100 ps edges")
    parser.add_argument("--wiring", action="store_true", help="CLK to Q of the extracted cell with and without the latch wiring")
    parser.add_argument("--limits", action="store_true", help="lowest VDD at the skew case and hold time of the extracted cell")
    args = parser.parse_args()
    if args.kicks:
        kicks()
    elif args.wiring:
        wiring()
    elif args.limits:
        limits()
    else:
        study()


if __name__ == "__main__":
    main()
