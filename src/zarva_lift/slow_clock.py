import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from .char.sizing import ngspice

LOW_NS = 0.05
HIGH_NS = 1000.0
STEPS = 8
# a run of edge "both" has the transition at both edges, a run of one edge has the other edge fast
EDGES = ("rising", "falling")
# transitions that the plot also shows, so that it has points when the search ends early
PLOT_POINTS = (0.05, 0.2, 1.0, 5.0, 20.0, 100.0, 1000.0)
SHARE = 0.6
# the largest time step is a ten-thousandth of the slower ramp, and at least 10 ps; steps of 5 ns flipped
# a latch that saw no pulse on P_N in a 5 us falling transition at ss
STEP_SHARE = 1e-4
LEAST_STEP_PS = 10.0
PREFIX = {"zs_lsdfrbp_1": "lsdfrbp"}
PLOTS = Path("build/slow_clock")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# copy A captures 1 and copy B captures 0 at the rising edge, after a fast edge has stored the other level;
# D then changes while CLK is high and the falling edge must leave both Q alone
DECK = """\
* {cell} with a rising CLK transition of {rise:g} ns and a falling one of {fall:g} ns
.include {header}
.include {netlist}
VDD VDD 0 {{vdd}}
VDDH VDDH 0 {{vddh}}
VSS VSS 0 0
VRESET_B RESET_B 0 PWL(0 0 1n 0 1.1n {{vdd}})
VCLK CLK 0 PWL(0 0 3n 0 3.15n {{vdd}} 6n {{vdd}} 6.15n 0 10n 0 {rise_end}n {{vdd}} {fall_start}n {{vdd}} {fall_end}n 0)
VD_A D_A 0 PWL(0 0 8n 0 8.15n {{vdd}} {change}n {{vdd}} {change_end}n 0)
VD_B D_B 0 PWL(0 {{vdd}} 8n {{vdd}} 8.15n 0 {change}n 0 {change_end}n {{vdd}})
XA CLK D_A RESET_B Q_A Q_N_A VDD VDDH VSS {cell}
XB CLK D_B RESET_B Q_B Q_N_B VDD VDDH VSS {cell}
CL_A Q_A 0 10f
CL_B Q_B 0 10f
.control
set num_threads=1
tran 1p {stop}n 0 {step:.6g}p
meas tran a_before find v(q_a) at=9.9n
meas tran b_before find v(q_b) at=9.9n
meas tran a_captured find v(q_a) at={sample}n
meas tran b_captured find v(q_b) at={sample}n
meas tran a_least min v(q_a) from={change}n to={end}n
meas tran b_most max v(q_b) from={change}n to={end}n
meas tran a_end find v(q_a) at={end}n
meas tran b_end find v(q_b) at={end}n
.endc
.end
"""
FIGURES = ("a_before", "b_before", "a_captured", "b_captured", "a_least", "b_most", "a_end", "b_end")


class SlowClockError(Exception):
    pass


@dataclasses.dataclass
class Run:
    edge: str
    transition: float
    values: dict
    captured: bool
    kept: bool

    @property
    def fails(self):
        if self.edge == "rising":
            return not self.captured
        if self.edge == "falling":
            return not self.kept
        return not (self.captured and self.kept)


@dataclasses.dataclass
class Search:
    fail_ns: float
    pass_ns: float
    never_failed: bool
    failed_at_start: bool
    runs: list


def deck(cell, rise, fall, header, netlist):
    """Deck for one rising and one falling CLK transition (20 to 80 %, ns)."""
    rise_end = 10 + rise / SHARE
    change = rise_end + 4
    fall_start = change + 2
    fall_end = fall_start + fall / SHARE
    end = fall_end + 6
    step = max(LEAST_STEP_PS, STEP_SHARE * max(rise, fall) / SHARE * 1e3)
    return DECK.format(cell=cell, rise=rise, fall=fall, header=header, netlist=netlist,
                       rise_end=f"{rise_end:.6g}", change=f"{change:.6g}", change_end=f"{change + 0.15:.6g}",
                       sample=f"{change - 0.05:.6g}", fall_start=f"{fall_start:.6g}", fall_end=f"{fall_end:.6g}",
                       end=f"{end:.6g}", stop=f"{end + 1:.6g}", step=step)


def edge_deck(cell, edge, transition, header, netlist):
    """Deck with the transition at both edges, or at the given edge with the other one fast."""
    ramps = {"both": (transition, transition), "rising": (transition, LOW_NS), "falling": (LOW_NS, transition)}
    if edge not in ramps:
        raise SlowClockError(f"no CLK edge {edge!r}")
    return deck(cell, *ramps[edge], header, netlist)


def read_figures(text):
    """The measured figures of one run; a missing or unreadable one is an error."""
    values = {}
    for name in FIGURES:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if match is None:
            raise SlowClockError(f"ngspice printed no {name}")
        if not re.fullmatch(NUMBER, match.group(1)):
            raise SlowClockError(f"unreadable {name}: {match.group(1)}")
        values[name] = float(match.group(1))
    return values


def judge(edge, transition, values, vddh):
    """Capture: each Q within 10 % of its new rail before D changes. Kept: neither Q crosses half of VDDH
    after D has changed, and both end within 10 % of their rails. A falling edge is judged only after a
    fast rising edge that captured."""
    low, high, half = 0.1 * vddh, 0.9 * vddh, 0.5 * vddh
    if not (values["a_before"] < low and values["b_before"] > high):
        raise SlowClockError(f"the fast edge before the run of {transition:g} ns ({edge}) stored no starting level")
    captured = values["a_captured"] > high and values["b_captured"] < low
    kept = (values["a_least"] > half and values["b_most"] < half
            and values["a_end"] > high and values["b_end"] < low)
    if edge == "falling" and not captured:
        raise SlowClockError(f"the fast rising edge before the {transition:g} ns falling edge captured nothing")
    return Run(edge, transition, values, captured, kept)


def search(check, low=LOW_NS, high=HIGH_NS, steps=STEPS):
    """Log-scale bisection of the failing transition, after one run at each end of the range."""
    runs = [check(high)]
    if not runs[-1].fails:
        return Search(high, high, True, False, runs)
    runs.append(check(low))
    if runs[-1].fails:
        return Search(low, None, False, True, runs)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        runs.append(check(middle))
        if runs[-1].fails:
            high = middle
        else:
            low = middle
    return Search(high, low, False, False, runs)


def first_failing_edge(found):
    """The edge at which the failing run of a search with the transition at both edges failed, or None."""
    failing = next((run for run in found.runs if run.transition == found.fail_ns and run.fails), None)
    if failing is None:
        return None
    return "rising" if not failing.captured else "falling"


def search_edges(check, low=LOW_NS, high=HIGH_NS, steps=STEPS):
    """The search with the transition at both edges, and the failing transition of each edge: that of the
    first search at the edge where it failed (or at both, where it never failed), and for the other edge
    a search of that edge alone."""
    both = search(lambda transition: check("both", transition), low, high, steps)
    first = first_failing_edge(both)
    edges = {}
    for edge in EDGES:
        if both.never_failed or edge == first:
            edges[edge] = both
        else:
            edges[edge] = search(lambda transition: check(edge, transition), low, high, steps)
    return both, edges


def clock_max_transition(path):
    """max_transition of pin CLK in a Liberty file, in its time unit (ns)."""
    text = Path(path).read_text()
    unit = re.search(r'time_unit\s*:\s*"?1ns"?\s*;', text)
    if unit is None:
        raise SlowClockError(f"{path}: no time_unit of 1ns")
    pin = re.search(r"\bpin\s*\(\s*\"?CLK\"?\s*\)\s*\{", text)
    if pin is None:
        raise SlowClockError(f"{path}: no pin CLK")
    depth, index = 1, pin.end()
    while depth and index < len(text):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    if depth:
        raise SlowClockError(f"{path}: pin CLK is not closed")
    body = text[pin.end():index - 1]
    inner = re.sub(r"\{[^{}]*\}", "", body)
    while re.search(r"\{[^{}]*\}", inner):
        inner = re.sub(r"\{[^{}]*\}", "", inner)
    value = re.search(rf"\bmax_transition\s*:\s*({NUMBER})\s*;", inner)
    if value is None:
        raise SlowClockError(f"{path}: pin CLK has no max_transition")
    transition = float(value.group(1))
    if not transition > 0:
        raise SlowClockError(f"{path}: max_transition of CLK is {transition:g}")
    return transition


def plot(cell, corner, runs, vddh):
    """Q over VDDH against the CLK transition, after the rising edge of runs whose rising edge has it, and
    after the falling edge of runs whose falling edge has it and whose rising edge captured."""
    width, height, left, right, top, bottom = 560, 320, 60, 150, 30, 50
    span = math.log10(HIGH_NS) - math.log10(LOW_NS)

    def x(transition):
        return left + (math.log10(transition) - math.log10(LOW_NS)) / span * (width - left - right)

    def y(share):
        return top + (1 - min(max(share, -0.05), 1.05)) * (height - top - bottom)

    ordered = sorted(runs, key=lambda run: run.transition)
    series = [
        ("D 1, after rise", "#1f77b4", "rising", "a_captured"),
        ("D 1, after fall", "#1f77b4", "falling", "a_least"),
        ("D 0, after rise", "#d62728", "rising", "b_captured"),
        ("D 0, after fall", "#d62728", "falling", "b_most"),
    ]
    lines = [f"<!-- generated by python3 -m zarva_lift.slow_clock {cell}, the slow_clock bench of signoff/zarva.toml -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
             f'<text x="{left}" y="18">{cell} at {corner}: Q against the CLK transition</text>',
             f'<rect x="{left}" y="{top}" width="{width - left - right}" height="{height - top - bottom}" fill="none" stroke="black"/>']
    for tick in (0.05, 0.1, 1, 10, 100, 1000):
        lines.append(f'<line x1="{x(tick):.1f}" y1="{height - bottom}" x2="{x(tick):.1f}" y2="{height - bottom + 4}" stroke="black"/>')
        lines.append(f'<text x="{x(tick):.1f}" y="{height - bottom + 16}" text-anchor="middle">{tick:g}</text>')
    for share in (0, 0.5, 1):
        lines.append(f'<text x="{left - 6}" y="{y(share) + 4:.1f}" text-anchor="end">{share:g}</text>')
    lines.append(f'<line x1="{left}" y1="{y(0.5):.1f}" x2="{width - right}" y2="{y(0.5):.1f}" stroke="gray" stroke-dasharray="3,3"/>')
    lines.append(f'<text x="{(left + width - right) / 2:.0f}" y="{height - 12}" text-anchor="middle">CLK transition, 20 to 80 % (ns)</text>')
    lines.append(f'<text x="14" y="{(top + height - bottom) / 2:.0f}" transform="rotate(-90 14 {(top + height - bottom) / 2:.0f})" '
                 f'text-anchor="middle">Q / VDDH</text>')
    for row, (label, colour, edge, name) in enumerate(series):
        dash = ' stroke-dasharray="5,3"' if edge == "falling" else ""
        edge_runs = [run for run in ordered if run.edge == edge
                     or run.edge == "both" and (edge == "rising" or run.captured)]
        points = " ".join(f"{x(run.transition):.1f},{y(run.values[name] / vddh):.1f}" for run in edge_runs)
        lines.append(f'<polyline points="{points}" fill="none" stroke="{colour}"{dash}/>')
        for run in edge_runs:
            lines.append(f'<circle cx="{x(run.transition):.1f}" cy="{y(run.values[name] / vddh):.1f}" r="2.5" fill="{colour}"/>')
        legend = top + 12 + 16 * row
        lines.append(f'<line x1="{width - right + 10}" y1="{legend}" x2="{width - right + 30}" y2="{legend}" stroke="{colour}"{dash}/>')
        lines.append(f'<text x="{width - right + 34}" y="{legend + 4}">{label}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m zarva_lift.slow_clock",
                                     description="CLK transition at which a pulsed flip-flop first fails (signoff command bench)")
    parser.add_argument("cell", nargs="?", default="zs_lsdfrbp_1", choices=sorted(PREFIX))
    parser.add_argument("--lib", default="lib/{corner}/{cell}.lib", help="Liberty that holds the CLK max_transition")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDDH")
                   if not environ.get(name)]
        if missing:
            raise SlowClockError(f"{', '.join(missing)} not set")
        try:
            vddh = float(environ["SIGNOFF_VDDH"])
        except ValueError:
            raise SlowClockError(f"SIGNOFF_VDDH is {environ['SIGNOFF_VDDH']!r}, not a voltage") from None
        folder = Path(environ["SIGNOFF_DIR"])
        corner = environ["SIGNOFF_CORNER"]

        def check(edge, transition):
            text = edge_deck(args.cell, edge, transition, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])
            try:
                output = ngspice(text, folder / f"{edge}_{transition:.6g}ns")
            except RuntimeError as error:
                raise SlowClockError(str(error)) from None
            return judge(edge, transition, read_figures(output), vddh)

        both, edges = search_edges(check)
        shown = list(both.runs)
        done = {run.transition for run in both.runs}
        shown += [check("both", transition) for transition in PLOT_POINTS if transition not in done]
        # an edge searched alone also gets the plot's points past the first failure
        for edge, found in edges.items():
            if found is not both:
                done = {run.transition for run in found.runs}
                shown += found.runs + [check(edge, transition) for transition in PLOT_POINTS
                                       if transition >= both.fail_ns and transition not in done]
    except SlowClockError as error:
        print(f"slow clock: {error}")
        return 1

    prefix = PREFIX[args.cell]
    for name, found in [("", both)] + [(f"{edge}_", found) for edge, found in edges.items()]:
        print(f"{prefix}_{name}fail_ns = {found.fail_ns:.4g}")
        if found.pass_ns is not None:
            print(f"{prefix}_{name}pass_ns = {found.pass_ns:.4g}")
        print(f"{prefix}_{name}never_failed = {int(found.never_failed)}")
        print(f"{prefix}_{name}failed_at_start = {int(found.failed_at_start)}")

    PLOTS.mkdir(parents=True, exist_ok=True)
    (PLOTS / f"{args.cell}_{corner}.svg").write_text(plot(args.cell, corner, shown, vddh))

    lib = Path(args.lib.format(corner=corner, cell=args.cell))
    if not lib.exists():
        print(f"slow clock: no {lib}, so no margin is printed")
        return 0
    try:
        limit = clock_max_transition(lib)
    except SlowClockError as error:
        print(f"slow clock: {error}")
        return 1
    print(f"{prefix}_clock_max_transition_ns = {limit:.4g}")
    print(f"{prefix}_margin = {both.fail_ns / limit:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
