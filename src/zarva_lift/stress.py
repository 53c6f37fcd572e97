import argparse
import dataclasses
import itertools
import os
import re
import sys
from array import array
from pathlib import Path

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
GROUND = ("0", "gnd")
EXPONENTS = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
WINDOW = re.compile(r"mode_(\w+)_(from|to)")


class StressError(Exception):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    elements: list


@dataclasses.dataclass
class Device:
    cell: str
    name: str
    model: str
    nodes: tuple


@dataclasses.dataclass
class Window:
    mode: str
    start: float
    stop: float


@dataclasses.dataclass
class Worst:
    volts: float
    device: Device
    pair: tuple
    time: float


@dataclasses.dataclass
class Raw:
    names: dict
    rows: int
    width: int
    data: array

    @property
    def time(self):
        return self.data[0::self.width]

    def column(self, name):
        if name in GROUND:
            return None
        index = self.names[name]
        return self.data[index::self.width]


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.lower())
    if not match:
        raise StressError(f"{word!r} is not a number")
    # scaled in decimal, so that 5u equals the 5e-06 that ngspice writes
    mantissa, _, exponent = match[1].partition("e")
    return float(f"{mantissa}e{int(exponent or 0) + EXPONENTS.get(match[2], 0)}")


def logical_lines(text):
    lines = []
    for line in text.lower().split("\n"):
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def element(line):
    words = [word for word in line.split() if "=" not in word and word != "params:"]
    return Element(words[0], words[1:-1], words[-1] if len(words) > 1 else "")


def read_netlist(text):
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current or len(words) < 2:
                raise StressError(f"the netlist has a nested or unnamed .subckt: {line}")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0] == ".ends":
            if not current:
                raise StressError("the netlist has an .ends without a .subckt")
            subckts[current.name] = current
            current = None
        elif current and words[0][0] in "xm":
            current.elements.append(element(line))
    if current:
        raise StressError(f"the netlist ends inside .subckt {current.name}")
    return subckts


def read_deck(text, subckts):
    instances, values, inside, control = [], {}, 0, False
    for line in logical_lines(text):
        words = line.split()
        control = words[0] == ".control" or control and words[0] != ".endc"
        if control:
            continue
        if words[0] == ".subckt":
            inside += 1
        elif words[0] == ".ends":
            inside -= 1
        elif inside:
            continue
        elif words[0][0] == "x":
            instance = element(line)
            if instance.model in subckts:
                instances.append(instance)
        elif words[0] == ".param":
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if WINDOW.fullmatch(name):
                    values[name] = value
    if not instances:
        raise StressError("the deck instantiates no cell of the netlist")
    return instances, read_windows(values)


def read_windows(values):
    found = []
    for mode in dict.fromkeys(WINDOW.fullmatch(name)[1] for name in values):
        if f"mode_{mode}_from" not in values or f"mode_{mode}_to" not in values:
            raise StressError(f"the window of mode {mode} needs both mode_{mode}_from and mode_{mode}_to")
        start, stop = (spice_number(values[f"mode_{mode}_{end}"]) for end in ("from", "to"))
        if stop <= start:
            raise StressError(f"the window of mode {mode} ends before it starts")
        found.append(Window(mode, start, stop))
    if not found:
        raise StressError("the deck sets no window (.param mode_NAME_from and mode_NAME_to)")
    return sorted(found, key=lambda window: window.start)


def devices(subckts, instances):
    found = []

    def walk(cell, subckt, prefix, outside):
        for part in subckt.elements:
            nodes = [outside.get(node, node if node in GROUND else prefix + node) for node in part.nodes]
            if part.model in LV_MODELS:
                if len(nodes) != len(TERMINALS):
                    raise StressError(f"{prefix}{part.name} has {len(nodes)} terminals, not d g s b")
                found.append(Device(cell, prefix + part.name, part.model, tuple(nodes)))
            elif part.model in subckts:
                inner = subckts[part.model]
                if len(nodes) != len(inner.ports):
                    raise StressError(f"{prefix}{part.name} has {len(nodes)} nodes for the {len(inner.ports)} ports of {inner.name}")
                walk(cell, inner, f"{prefix}{part.name}.", dict(zip(inner.ports, nodes)))

    for instance in instances:
        subckt = subckts[instance.model]
        if len(instance.nodes) != len(subckt.ports):
            raise StressError(f"{instance.name} has {len(instance.nodes)} nodes for the {len(subckt.ports)} ports of {subckt.name}")
        walk(instance.model, subckt, instance.name + ".", dict(zip(subckt.ports, instance.nodes)))
    return found


def read_raw(path):
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"cannot read the raw file {path}: {error.strerror}") from None
    parts = re.split(rb"(?m)^(Binary:|Values:)[ \t]*\r?\n", blob, maxsplit=1)
    if len(parts) != 3:
        raise StressError(f"{path} is not an ngspice raw file: it has no Binary: or Values: section")
    header, marker, body = parts[0].decode(errors="replace"), parts[1].decode(), parts[2]
    fields = dict(re.findall(r"(?m)^([\w. ]+):[ \t]*(.*?)\s*$", header))
    try:
        width, rows = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} gives no count of variables and points") from None
    if "real" not in fields.get("Flags", "").split():
        raise StressError(f"{path} holds no real transient data (Flags: {fields.get('Flags', '')})")
    listed = re.findall(r"(?m)^[ \t]+(\d+)[ \t]+(\S+)[ \t]+(\S+)", re.split(r"(?m)^Variables:", header, maxsplit=1)[-1])
    if len(listed) != width or [int(index) for index, _, _ in listed] != list(range(width)) or listed[0][1].lower() != "time":
        raise StressError(f"{path} lists {len(listed)} variables, not the {width} it announces with time first")
    names = {}
    for index, name, kind in listed:
        if kind == "voltage":
            names[re.sub(r"^v\((.*)\)$", r"\1", name.lower())] = int(index)

    if marker == "Binary:":
        if len(body) != 8 * width * rows:
            raise StressError(f"{path} holds {len(body)} bytes of data, not {8 * width * rows} for {rows} points of {width} variables")
        data = array("d")
        data.frombytes(body)
        if sys.byteorder != "little":
            data.byteswap()
    else:
        words = body.split()
        if len(words) != (width + 1) * rows:
            raise StressError(f"{path} holds {len(words)} words of data, not {(width + 1) * rows} for {rows} points of {width} variables")
        try:
            data = array("d", (float(word) for number, word in enumerate(words) if number % (width + 1)))
        except ValueError:
            raise StressError(f"{path} holds a value that is not a number") from None
    if rows == 0 or any(value != value for value in data):
        raise StressError(f"{path} holds no points, or a value that is not a number")
    time = data[0::width]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise StressError(f"{path} has time running backwards")
    return Raw(names, rows, width, data)


def worst_in_window(raw, device, rows, time):
    try:
        columns = [raw.column(node) for node in device.nodes]
    except KeyError as error:
        raise StressError(f"{device.name} has a terminal on {error.args[0]}, which the raw file lacks") from None
    worst = None
    for row in rows:
        volts = [0.0 if column is None else column[row] for column in columns]
        for first, second in itertools.combinations(range(len(TERMINALS)), 2):
            difference = abs(volts[first] - volts[second])
            if worst is None or difference > worst.volts:
                worst = Worst(difference, device, (TERMINALS[first], TERMINALS[second]), time[row])
    return worst


def stress(raw, found, windows):
    time, rows = raw.time, {}
    for window in windows:
        if window.stop > time[-1] * (1 + 1e-9):
            raise StressError(f"the window of mode {window.mode} ends at {window.stop:g} s, after the run's end at {time[-1]:g} s")
        rows[window.mode] = [row for row, moment in enumerate(time) if window.start <= moment <= window.stop]
        if not rows[window.mode]:
            raise StressError(f"the window of mode {window.mode} holds no point of the run")
    table = {}
    for device in found:
        for window in windows:
            candidate = worst_in_window(raw, device, rows[window.mode], time)
            key = (device.cell, window.mode)
            if key not in table or candidate.volts > table[key].volts:
                table[key] = candidate
    return table


def figure_prefix(cell):
    return re.sub(r"_1$", "", re.sub(r"^zs_", "", cell))


def report(cells, windows, table, vdd):
    lines = []
    for cell in cells:
        prefix = figure_prefix(cell)
        if not any(key[0] == cell for key in table):
            lines.append(f"{prefix}: {cell} has no lv device, so it has no lv stress figure")
            continue
        for window in windows:
            worst = table[(cell, window.mode)]
            lines.append(f"{prefix} {window.mode}: worst {worst.device.name} ({worst.device.model}) from {worst.pair[0]} to {worst.pair[1]} at {worst.time * 1e6:.4f} us")
            lines.append(f"{prefix}_{window.mode}_mv = {worst.volts * 1e3:.1f}")
        largest = max(table[(cell, window.mode)].volts for window in windows)
        lines.append(f"{prefix}_lv_ratio = {largest / vdd:.3f}")
    return lines


def run(folder, raw_name, netlist, vdd):
    folder = Path(folder)
    try:
        netlist_text = Path(netlist).read_text()
        deck_text = (folder / "run.sp").read_text()
    except OSError as error:
        raise StressError(f"cannot read {error.filename}: {error.strerror}") from None
    subckts = read_netlist(netlist_text)
    # the first line of a deck is its title
    instances, found_windows = read_deck(deck_text.partition("\n")[2], subckts)
    found = devices(subckts, instances)
    raw_path = folder / raw_name
    raw = read_raw(raw_path)
    if raw_path.stat().st_mtime < (folder / "run.sp").stat().st_mtime:
        raise StressError(f"{raw_path} is older than the deck, so it is another run's")
    table = stress(raw, found, found_windows)
    cells = list(dict.fromkeys(instance.model for instance in instances))
    return report(cells, found_windows, table, vdd)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m zarva_lift.stress",
                                     description="Largest voltage across every lv device in each power-mode window of a bench run")
    parser.add_argument("raw", nargs="?", default="lv_stress.raw", help="raw file that the deck wrote, in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if not environ.get("SIGNOFF_DIR"):
            raise StressError("SIGNOFF_DIR is not set")
        try:
            vdd = float(environ.get("SIGNOFF_VDD", ""))
        except ValueError:
            raise StressError(f"SIGNOFF_VDD is {environ.get('SIGNOFF_VDD', '')!r}, not a voltage") from None
        if not vdd > 0:
            raise StressError(f"SIGNOFF_VDD is {vdd:g}, not a positive voltage")
        folder = environ["SIGNOFF_DIR"]
        lines = run(folder, args.raw, environ.get("SIGNOFF_NETLIST") or Path(folder) / "cells.spice", vdd)
    except StressError as error:
        print(f"lv stress: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
