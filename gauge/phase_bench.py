"""lim_amp's phase and phase_step benches: a steady-state search of the offset loop, then transients (signoff command bench).

`python -m gauge.phase_bench phase` (or `phase_step`) runs once for one corner or mismatch sample, as signoff's
command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD, runs ngspice decks rendered
from gauge/templates/phase_run.spice.j2 (one run folder each under SIGNOFF_DIR/runs, one thread), writes what it
did to SIGNOFF_DIR/phase_log.txt and prints only its figures as "name = number".

The loop's large-signal steady state (design review R8; second review, case 1): the loop capacitor's voltage
vx = V(X) - V(VBN) is the slow state, g its net change over one signal period, and the steady state is where g
is zero. Each run starts from the run before's end, every loop node held there by `.ic` without `uic`; at each
amplitude a settling run lets the integrator's nodes follow, and the measuring run starts with V(X) moved by
-g / (dg/dx). The phase error that the state measured carries is residual = |g / (dg/dx)| |d phase / dx|, from
its last period and the slopes of `slopes_at`.

The nodes that the decks name are read from SIGNOFF_NETLIST itself (`find_nodes`): the schematic's hierarchy names
the loop capacitor's node xdut.xloop.x, signoff's flat extracted netlist names it xdut.xloop_x (its net xloop_X,
"x1/n becomes x1_n"); a node that neither has fails the bench before any run.
"""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gauge import netlist, netreduce, spice

F_HZ = 150e3
PERIOD_S = 1.0 / F_HZ
AMPLITUDES_MV = (3, 5, 10, 20, 30, 50, 100, 200, 300)
OFFSET_V = 3e-3                 # the specification's input offset bound, as in the ac bench (design review R5)

# time resolution, shown against a 0.185 ns step run of the same bench (design review R7): 3 ns breakpoints in a
# window around each edge, 40 ns steps elsewhere; reltol 1e-4, because at ngspice's 1e-3 the loop capacitor's
# net change came out 0.41 uV a period off a run at reltol 1e-5 (0.005 uV at 1e-4), 0.2 deg of the steady
# state at 3 mV (schematic, tt: *Amplitude to phase*, "Resolution")
MAX_STEP_S = 40e-9
BREAKPOINT_STEP_S = 3e-9
RUN_OPTIONS = "reltol=1e-4"
WINDOW_BEFORE_S = 10e-9         # before the earlier of the input's and the output's crossing
WINDOW_AFTER_S = 30e-9          # after the later of the two
WINDOW_MARGIN_S = 3e-9          # a crossing measured closer than this to a window's end fails the run
DEFAULT_DELAY_S = 40e-9         # the output's delay assumed before the search has measured one

# the search: a settling run, then the measuring run
SETTLE_PERIODS = 30             # the integrator's nodes follow a new amplitude for some 20 periods
MEASURE_PERIODS = 10            # edges in periods 1..10: drift compares the first five with the last five
FIRST_STEP_LIMIT_V = 0.02       # a move of V(X) towards the steady state is clamped to this
# the slopes at 3 mV (`slopes_at` scales them as 1 / A): on the schematic at tt, -1.7e-3 a period from runs
# from settled states 2 mV apart, a quarter of -(1 - exp(-2 pi f_hp T)) at f_hp = 143 Hz: limiting lowers the
# loop's gain
DEFAULT_SLOPE = -1.7e-3
DEFAULT_PHASE_SLOPE_DEG_V = -839.0          # d phase / dV(X) at 3 mV, the same runs
DEFAULT_SLOPE_AMP_MV = 3.0

# the nodes that the decks name, as paths below lim_amp's top (cells/lim_amp.spice): the loop capacitor's node and
# the sense divider (offset_loop's X, SPD, SND, in the instance xloop) and the top nets of the .nodeset line
TOP_CELL = "lim_amp"
LOOP_INSTANCE = "xloop"
NODE_PATHS = {"x": "xloop.x", "spd": "xloop.spd", "snd": "xloop.snd", "vbn": "vbn", "vbl": "vbl", "pg": "pg",
              "o1p": "o1p", "o1n": "o1n"}
# the loop's nodes, every net of xloop below lim_amp's top (the resistor models' inner nodes left out): the
# integrator's nA nodes have time constants of about 0.1 ms, many periods, and under a signal their averages move
# by 0.1 mV from the operating point (the mirrors' diodes average an exponential), which the NA-ND copy follows a
# pole later than PA-PD: started from the operating point they bias g by several uV a period for tens of periods.
# Every loop node therefore starts from the end of the run before (a cosine peak).
RAIL_MARGIN_V = 0.05

# the amplitude step (second review, case 2)
STEP_FROM_MV, STEP_TO_MV = 300.0, 3.0
STEP_PERIODS = 40               # simulated after the step: the integrator's nodes follow it for some 20 periods
RECOVER_DEG = 0.01

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
LOG_NAME = "phase_log.txt"
REDUCED_NAME = "cells_reduced.spice"     # the extracted netlist, reduced (gauge.netreduce)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- node names (no simulator)

@dataclass(frozen=True)
class Nodes:
    """ngspice's names, below the bench's instance xdut, of the nodes that the decks use."""
    x: str
    spd: str
    snd: str
    vbn: str
    vbl: str
    pg: str
    o1p: str
    o1n: str
    loop: tuple         # every node of the loop (X among them), sorted
    flat: bool          # the names of signoff's flat extracted netlist


def subcircuits(text: str) -> dict:
    """{name: (ports, [(element, nodes, model or None)])} of every .subckt in a SPICE text, in lower case. A name
    defined twice keeps its first definition, as ngspice does (signoff writes extracted cells first)."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current, body = {}, None, []
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise BenchError("a .subckt without a name")
            if current is not None:
                raise BenchError(f".subckt {words[1]} opens inside .subckt {current}")
            current, body = words[1], []
            cells.setdefault(current, ([word for word in words[2:] if "=" not in word], body))
        elif words[0] == ".ends":
            if current is None:
                raise BenchError("an .ends without its .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            body.append(element_nodes(words))
    if current is not None:
        raise BenchError(f".subckt {current} has no .ends")
    return cells


# the nodes of an element that is no subcircuit, by its first letter
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "e": 4, "g": 4}


def element_nodes(words: list) -> tuple:
    """(name, nodes, model): a subcircuit instance's model is its last word before the parameters."""
    name, plain = words[0], [word for word in words[1:] if "=" not in word]
    if name[0] == "x":
        if len(plain) < 2:
            raise BenchError(f"the instance {name} has no nodes and model")
        return name, plain[:-1], plain[-1]
    if name[0] not in NODE_COUNTS or len(plain) < NODE_COUNTS[name[0]]:
        raise BenchError(f"cannot read the nodes of the element {name}")
    return name, plain[:NODE_COUNTS[name[0]]], None


def node_names(text: str, top: str = TOP_CELL) -> set:
    """Every net below top's ports as ngspice names it under an instance of top: x1.n for the net n of the instance
    x1 (a subcircuit defined in the text), the net's own name in a flat netlist."""
    cells = subcircuits(text)
    if top not in cells:
        raise BenchError(f"the netlist defines no .subckt {top}")
    names = set()

    def walk(cell, prefix, depth):
        if depth > 20:
            raise BenchError(f"the subcircuits nest more than 20 deep at {prefix}")
        ports, elements = cells[cell]
        for name, nodes, model in elements:
            names.update(prefix + node for node in nodes if node not in ports and node not in ("0", "gnd"))
            if model in cells:
                if len(nodes) != len(cells[model][0]):
                    raise BenchError(f"{prefix}{name} has {len(nodes)} nodes and {model} {len(cells[model][0])} ports")
                walk(model, prefix + name + ".", depth + 1)

    walk(top, "", 0)
    return names


def find_nodes(text: str) -> Nodes:
    """The decks' nodes in a netlist of lim_amp: each path of NODE_PATHS as the hierarchy names it (xloop.x) or, where
    it is not there, as signoff's flat extracted netlist does (xloop_x); one that neither has fails. The loop's nodes
    are xloop's nets, named as X is."""
    names = node_names(text)
    found = {}
    for key, path in NODE_PATHS.items():
        spelt = [name for name in dict.fromkeys((path, path.replace(".", "_"))) if name in names]
        if not spelt:
            raise BenchError(f"the netlist of {TOP_CELL} has no node {path} (nor {path.replace('.', '_')}), "
                             "which the phase decks name")
        found[key] = "xdut." + spelt[0]
    flat = found["x"] != "xdut." + NODE_PATHS["x"]
    prefix = LOOP_INSTANCE + ("_" if flat else ".")
    loop = tuple(sorted("xdut." + name for name in names
                        if name.startswith(prefix) and "." not in name[len(prefix):]))
    for key in ("x", "spd", "snd"):
        if found[key] not in loop:
            raise BenchError(f"the loop's node {found[key]} is named unlike its node {found['x']}")
    return Nodes(**found, loop=loop, flat=flat)


# ---------------------------------------------------------------- waveform measures (no simulator)

def finite(*values: float) -> None:
    """A NaN or an infinity anywhere in a measure's input fails the run."""
    if not all(math.isfinite(float(value)) for value in values):
        raise BenchError(f"a value is not finite: {values}")


def crossings(t: np.ndarray, v: np.ndarray, rising: bool) -> np.ndarray:
    """Times where v crosses zero, rising or falling: the ideal comparator.

    Each crossing is the root of the cubic through the two samples either side of the sign change (the
    two nearest at an end of the record), taken where it lies inside the bracketing interval and is
    the only root there; otherwise the linear interpolation of the bracket.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise BenchError("crossings: time and value records differ in shape")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise BenchError("crossings: time must rise strictly over at least two samples")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))):
        raise BenchError("crossings: a time or a value is not finite")
    if rising:
        found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        found = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    times = []
    for i in found:
        lo = min(max(i - 1, 0), len(t) - 4) if len(t) >= 4 else None
        linear = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if lo is None:
            times.append(linear)
            continue
        span_t = t[lo:lo + 4] - t[i]
        scale = t[i + 1] - t[i]
        coeffs = np.polyfit(span_t / scale, v[lo:lo + 4], 3)
        roots = np.roots(coeffs)
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[(real >= 0) & (real <= 1)]
        times.append(t[i] + inside[0] * scale if len(inside) == 1 else linear)
    return np.array(times)


def edge_phases_deg(t: np.ndarray, v: np.ndarray, rising: bool, periods: range) -> np.ndarray:
    """The output's phase lag at each period's edge: 360 (t_out - t_in) / T, for the cosine input whose
    rising zero crossings fall at (k + 3/4) T and falling ones at (k + 1/4) T. One crossing must lie within
    half a period of each input crossing, or the run fails."""
    edges = crossings(t, v, rising)
    base = 0.75 if rising else 0.25
    phases = []
    for k in periods:
        t_in = (k + base) * PERIOD_S
        near = edges[np.abs(edges - t_in) < PERIOD_S / 2]
        if len(near) != 1:
            kind = "rising" if rising else "falling"
            raise BenchError(f"period {k}: {len(near)} {kind} output crossings within half a period of the "
                             f"input's (one expected)")
        phases.append(360.0 * (near[0] - t_in) / PERIOD_S)
    return np.array(phases)


def drift_deg(phases: np.ndarray) -> float:
    """Change of the mean phase from the first five periods to the last five (design review R8)."""
    phases = np.asarray(phases, dtype=float)
    finite(*phases)
    if len(phases) < 10:
        raise BenchError(f"drift needs ten periods, got {len(phases)}")
    return float(abs(np.mean(phases[-5:]) - np.mean(phases[:5])))


def spread_deg(values) -> float:
    """Largest less least."""
    values = [float(value) for value in values]
    if not values:
        raise BenchError("no phase to spread")
    finite(*values)
    return max(values) - min(values)


def value_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    """v at a time inside the record (or within 1 ps of its ends, the simulator's rounding)."""
    finite(when)
    if when < t[0] - 1e-12 or when > t[-1] + 1e-12:
        raise BenchError(f"no sample around t = {when:.6g} s (record {t[0]:.6g}..{t[-1]:.6g} s)")
    return float(np.interp(min(max(when, t[0]), t[-1]), t, v))


def residual_deg(g: float, g_slope: float, phase_slope: float) -> float:
    """|g / (dg/dx)| |d phase / dx|: the phase error of the state measured, g its net change over a period."""
    finite(g, g_slope, phase_slope)
    if g_slope == 0:
        raise BenchError("the search's slope of g is zero")
    return abs(g / g_slope) * abs(phase_slope)


# ---------------------------------------------------------------- runs

@dataclass(frozen=True)
class Step:
    amp_v: float
    t_s: float


@dataclass
class Setting:
    header: Path
    netlist: Path
    vdd: float
    folder: Path
    max_step_s: float = MAX_STEP_S
    breakpoint_step_s: float | None = BREAKPOINT_STEP_S
    options: str = RUN_OPTIONS
    log: list = field(default_factory=list)
    runs: int = 0
    nodes: Nodes | None = None              # from the netlist, by find_nodes

    def note(self, text: str) -> None:
        self.log.append(text)


@dataclass(frozen=True)
class Wave:
    t: np.ndarray
    vd: np.ndarray
    vx: np.ndarray
    nodes: dict


def breakpoints(tstop_s: float, delay_s: dict, step_s: float) -> list[float]:
    """Times around every input crossing from [min(0, d) - before, max(0, d) + after], d the output's expected
    delay for that edge ('rise', 'fall')."""
    if set(delay_s) != {"rise", "fall"}:
        raise BenchError(f"delays for {sorted(delay_s)}, not rise and fall")
    points = set()
    k = 0
    while k * PERIOD_S < tstop_s:
        for kind, base in (("fall", 0.25), ("rise", 0.75)):
            t_in = (k + base) * PERIOD_S
            d = delay_s[kind]
            lo, hi = t_in + min(0.0, d) - WINDOW_BEFORE_S, t_in + max(0.0, d) + WINDOW_AFTER_S
            for t in np.arange(lo, hi + step_s / 2, step_s):
                if 0 < t < tstop_s:
                    points.add(round(float(t), 13))
        k += 1
    return sorted(points)


def windows_hold(edges_s: np.ndarray, kind: str, delay_s: dict) -> None:
    """Every measured crossing must lie inside its window of breakpoints, or it was not resolved."""
    if kind not in ("rise", "fall") or kind not in delay_s:
        raise BenchError(f"no window for edges of kind {kind!r}")
    base = 0.75 if kind == "rise" else 0.25
    d = delay_s[kind]
    for t_out in edges_s:
        k = round((t_out - base * PERIOD_S) / PERIOD_S)
        t_in = (k + base) * PERIOD_S
        lo, hi = t_in + min(0.0, d) - WINDOW_BEFORE_S, t_in + max(0.0, d) + WINDOW_AFTER_S
        if not (lo + WINDOW_MARGIN_S <= t_out <= hi - WINDOW_MARGIN_S):
            raise BenchError(f"a {kind} crossing at {t_out:.9e} s lies outside its resolved window "
                             f"{lo:.9e}..{hi:.9e} s")


def edges_resolved(setting: "Setting", wave: "Wave", delay_s: dict) -> bool:
    """Whether every crossing of a run lies inside the window of breakpoints it was run with (always, for a
    run without breakpoints)."""
    if not setting.breakpoint_step_s:
        return True
    try:
        windows_hold(crossings(wave.t, wave.vd, True), "rise", delay_s)
        windows_hold(crossings(wave.t, wave.vd, False), "fall", delay_s)
    except BenchError:
        return False
    return True


def render(setting: Setting, name: str, *, amp_v: float, ic: list, tstop_s: float = 0.0, op_only=False,
           delay_s: dict | None = None, step: Step | None = None, save_nodes=(), extra_options="") -> str:
    if setting.nodes is None:
        raise BenchError("no node names: find_nodes has not read the netlist")
    points = []
    if not op_only and setting.breakpoint_step_s:
        points = breakpoints(tstop_s, delay_s or {"rise": DEFAULT_DELAY_S, "fall": DEFAULT_DELAY_S},
                             setting.breakpoint_step_s)
    template = netlist.environment().get_template("phase_run.spice.j2")
    return template.render(
        title=f"{name}: lim_amp at {amp_v * 1e3:g} mV peak", bench="phase", header=setting.header,
        netlist=setting.netlist, offset_v=OFFSET_V, amp_v=amp_v, f_hz=F_HZ, pi=math.pi, step=step, ic=ic,
        breakpoints=points, breakpoint_step_s=setting.breakpoint_step_s or 0.0, op_only=op_only,
        max_step_s=setting.max_step_s, tstop_s=tstop_s, nodes=setting.nodes,
        wave_file="wave.txt", save_nodes=list(save_nodes), options=" ".join(filter(None, (setting.options, extra_options))))


def run_deck(setting: Setting, name: str, deck: str, tolerate=()) -> spice.Result:
    setting.runs += 1
    job = spice.Job(name=name, deck=deck, files={".spiceinit": SPICEINIT}, tolerate=tuple(tolerate))
    try:
        result = spice.run(job, setting.folder / "runs")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error
    # ngspice only warns of an .ic or .nodeset on a node that is not there, on stderr, and runs on without it
    log = result.folder / spice.LOG_FILE
    missing = re.findall(r"(?im)^warning *: *(?:ic|nodeset) on non-existent node.*$", log.read_text(errors="replace"))
    if missing:
        raise BenchError(f"{name}: {missing[0].strip()}; see {log}")
    return result


def operating_point(setting: Setting) -> dict:
    """The small-signal op (no cosine, the 3 mV offset): every node on the rails, the loop closed."""
    # a singular matrix in a failed gmin stepping that another stepping then rescues: judged by the rails below
    result = run_deck(setting, "op", render(setting, "op", amp_v=0.0, ic=[], op_only=True),
                      tolerate=(r"singular matrix",))
    values = {name.lower(): value for name, value in result.values.items()}
    if not values:
        raise BenchError("no operating point on the rails after three gmin steppings")
    nodes = setting.nodes
    for node in ("outp", "outn", nodes.x, nodes.vbn, *nodes.loop):
        if node not in values:
            raise BenchError(f"the operating point has no node {node}")
    outside = [name for name, value in values.items() if "#branch" not in name
               and not (-RAIL_MARGIN_V <= value <= setting.vdd + RAIL_MARGIN_V)]
    if outside:
        raise BenchError(f"a false operating point: {', '.join(sorted(outside)[:5])} outside the rails")
    slow = {name: values[name] for name in nodes.loop if name != nodes.x}
    if not slow:
        raise BenchError("the netlist shows none of the loop's nodes besides X")
    setting.note(f"op: V(X) {values[nodes.x]:.6f} V, VBN {values[nodes.vbn]:.6f} V, "
                 f"output {1e3 * (values['outp'] - values['outn']):+.3f} mV, {len(slow)} loop nodes besides X")
    return {"x": values[nodes.x], "slow": slow}


# a transient whose initial op lands on the kit resistors' non-physical branch (the output at a kV: sf, 300 mV)
# is run again with other gmin steps for that op, as the benches' op guards do
RETRY_OPTIONS = ("", "gminfactor=3", "gminfactor=5")


def transient(setting: Setting, name: str, *, amp_v: float, x0: float, slow: dict, periods: float,
              delay_s: dict, step: Step | None = None, save_nodes=()) -> Wave:
    ic = [(setting.nodes.x, x0)] + sorted(slow.items())
    columns = 3 + len(save_nodes)
    failures = []
    for extra in RETRY_OPTIONS:
        deck = render(setting, name, amp_v=amp_v, ic=ic, tstop_s=periods * PERIOD_S, delay_s=delay_s,
                      step=step, save_nodes=save_nodes, extra_options=extra)
        try:
            result = run_deck(setting, name, deck)
            data = spice.read_wrdata(result.folder / "wave.txt", columns)
        except (BenchError, spice.SpiceError) as error:
            failures.append(f"{extra or 'as written'}: {error}")
            continue
        outside = float(np.max(np.abs(data[:, 1])))
        if outside > setting.vdd + RAIL_MARGIN_V:
            failures.append(f"{extra or 'as written'}: the output reaches {outside:.4g} V, outside the rails")
            continue
        break
    else:
        raise BenchError(f"{name}: no run on the rails: " + "; ".join(failures))
    if failures:
        setting.note(f"{name}: run again ({'; '.join(failures)})")
    t = data[:, 0]
    if abs(t[-1] - periods * PERIOD_S) > 1e-12:
        raise BenchError(f"{name}: the transient ended at {t[-1]:.9e} s, not {periods * PERIOD_S:.9e} s")
    nodes = {node: data[:, 3 + i] for i, node in enumerate(save_nodes)}
    return Wave(t, data[:, 1], data[:, 2], nodes)


@dataclass
class Steady:
    amp_mv: float
    x0: float
    g: float
    g_slope: float
    phase_slope: float
    residual_deg: float
    rise_deg: np.ndarray
    fall_deg: np.ndarray
    evals: int
    slow: dict
    delay_s: dict


def moved_start(x_end: float, x_last: float, x_ss: float) -> float:
    """The next run's V(X): the run's end moved by the distance from its last period's start to the
    steady state, at most FIRST_STEP_LIMIT_V either way."""
    finite(x_end, x_last, x_ss)
    return x_end + max(-FIRST_STEP_LIMIT_V, min(FIRST_STEP_LIMIT_V, x_ss - x_last))


def slopes_at(amp_mv: float) -> tuple[float, float]:
    """dg/dx a period and d phase/dx (deg/V) at an amplitude: the defaults at 3 mV, both scaled as 1 / A. Once
    the output is limited the loop sees an offset only through the edges it moves, asin(Vr / A) about Vr / A,
    so both its restoring slope and the phase's slope fall as 1 / A."""
    finite(amp_mv)
    if amp_mv <= 0:
        raise BenchError(f"amplitude {amp_mv} mV")
    scale = DEFAULT_SLOPE_AMP_MV / amp_mv
    return DEFAULT_SLOPE * scale, DEFAULT_PHASE_SLOPE_DEG_V * scale


def search(setting: Setting, amp_mv: float, x_start: float, slow: dict, delay_s: dict, tag: str = "") -> Steady:
    """The loop's steady state at one amplitude, and the phase measured in it.

    A settling run goes on for SETTLE_PERIODS from the amplitude before's end (every loop node at a cosine
    peak, by `.ic`; the first amplitude from the small-signal operating point), while the integrator's nodes
    follow the new amplitude. Its last period's net change g, over the slope dg/dx of `slopes_at`, places the
    steady state's V(X); the measuring run goes on from the settling run's end with V(X) moved there (by at
    most FIRST_STEP_LIMIT_V), for MEASURE_PERIODS + 1. The residual is its last period's g over dg/dx, times
    d phase/dx: the phase error of the state measured."""
    amp_v = amp_mv * 1e-3
    nodes = sorted(slow)
    x_node = setting.nodes.x
    g_slope, phase_slope = slopes_at(amp_mv)

    def run(name: str, x0: float, state: dict, periods: int, delay: dict) -> tuple[Wave, float, float]:
        wave = transient(setting, name, amp_v=amp_v, x0=x0, slow=state, periods=periods, delay_s=delay,
                         save_nodes=nodes + [x_node])
        last = (periods - 1) * PERIOD_S
        g = value_at(wave.t, wave.vx, periods * PERIOD_S) - value_at(wave.t, wave.vx, last)
        return wave, value_at(wave.t, wave.nodes[x_node], last), g

    settle, x_last, g = run(f"settle{tag}_{amp_mv:g}mv", x_start, slow, SETTLE_PERIODS, delay_s)
    rise = edge_phases_deg(settle.t, settle.vd, True, range(SETTLE_PERIODS - MEASURE_PERIODS, SETTLE_PERIODS))
    fall = edge_phases_deg(settle.t, settle.vd, False, range(SETTLE_PERIODS - MEASURE_PERIODS, SETTLE_PERIODS))
    delay_s = {"rise": float(np.mean(rise)) / 360 * PERIOD_S, "fall": float(np.mean(fall)) / 360 * PERIOD_S}
    x_end = float(settle.nodes[x_node][-1])
    x0 = moved_start(x_end, x_last, x_last - g / g_slope)
    setting.note(f"{amp_mv:g} mV settle{tag}: from V(X) {x_start:.7f} V; last period g {g * 1e6:+.4f} uV at "
                 f"{x_last:.7f} V, dg/dx {g_slope:.4g}, dphase/dx {phase_slope:.4g} deg/V: moved to {x0:.7f} V")
    state = {node: float(settle.nodes[node][-1]) for node in nodes}
    periods = MEASURE_PERIODS + 1
    wave, _, g = run(f"measure{tag}_{amp_mv:g}mv", x0, state, periods, delay_s)
    rise = edge_phases_deg(wave.t, wave.vd, True, range(1, periods))
    fall = edge_phases_deg(wave.t, wave.vd, False, range(1, periods))
    if not edges_resolved(setting, wave, delay_s):
        # the move took the edges out of the windows that the settling run set: once more, from the same
        # start, with windows on the edges just measured
        delay_s = {"rise": float(np.mean(rise)) / 360 * PERIOD_S, "fall": float(np.mean(fall)) / 360 * PERIOD_S}
        setting.note(f"{amp_mv:g} mV measure{tag}: edges outside their windows, run again with windows on them")
        wave, _, g = run(f"measure{tag}_{amp_mv:g}mv_again", x0, state, periods, delay_s)
        rise = edge_phases_deg(wave.t, wave.vd, True, range(1, periods))
        fall = edge_phases_deg(wave.t, wave.vd, False, range(1, periods))
        if setting.breakpoint_step_s:
            windows_hold(crossings(wave.t, wave.vd, True), "rise", delay_s)
            windows_hold(crossings(wave.t, wave.vd, False), "fall", delay_s)
    residual = residual_deg(g, g_slope, phase_slope)
    setting.note(f"{amp_mv:g} mV measure{tag}: last period g {g * 1e6:+.4f} uV, residual {residual:.5f} deg, "
                 f"drift {max(drift_deg(rise), drift_deg(fall)):.5f} deg; rising {np.mean(rise):.4f} deg, "
                 f"falling {np.mean(fall):.4f} deg")
    end_state = {node: float(wave.nodes[node][-1]) for node in nodes}
    return Steady(amp_mv, float(wave.nodes[x_node][-1]), g, g_slope, phase_slope, residual, rise, fall, 2,
                  end_state,
                  {"rise": float(np.mean(rise)) / 360 * PERIOD_S, "fall": float(np.mean(fall)) / 360 * PERIOD_S})


def phase_bench(setting: Setting, amplitudes_mv=AMPLITUDES_MV) -> dict:
    op = operating_point(setting)
    x_start, slow = op["x"], op["slow"]
    delay_s = {"rise": DEFAULT_DELAY_S, "fall": DEFAULT_DELAY_S}
    results = []
    for amp_mv in amplitudes_mv:
        steady = search(setting, amp_mv, x_start, slow, delay_s)
        results.append(steady)
        x_start, slow, delay_s = steady.x0, steady.slow, steady.delay_s
    figures = {}
    for steady in results:
        figures[f"phase_{steady.amp_mv:g}mv_deg"] = float(np.mean(steady.rise_deg))
    for steady in results:
        figures[f"fall_{steady.amp_mv:g}mv_deg"] = float(np.mean(steady.fall_deg))
    for steady in results:
        figures[f"residual_{steady.amp_mv:g}mv_deg"] = steady.residual_deg
    figures["var_deg"] = spread_deg(np.mean(s.rise_deg) for s in results)
    figures["var_fall_deg"] = spread_deg(np.mean(s.fall_deg) for s in results)
    figures["drift_deg"] = max(max(drift_deg(s.rise_deg), drift_deg(s.fall_deg)) for s in results)
    figures["residual_deg"] = max(s.residual_deg for s in results)
    return figures


def period_errors_deg(t: np.ndarray, v: np.ndarray, periods: range, steady_deg: float) -> list[float]:
    """The rising edge's phase less its steady value in each period; inf where the output does not cross
    exactly once within half a period of the input's rising crossing (it stopped toggling, or chatters)."""
    edges = crossings(t, v, True)
    errors = []
    for k in periods:
        t_in = (k + 0.75) * PERIOD_S
        near = edges[np.abs(edges - t_in) < PERIOD_S / 2]
        errors.append(360.0 * (near[0] - t_in) / PERIOD_S - steady_deg if len(near) == 1 else math.inf)
    return errors


def recovered_after(errors: list[float], bound_deg: float) -> int | None:
    """The first period from which every error is within the bound; None if the last one is not."""
    first = None
    for k, error in enumerate(errors):
        if abs(error) <= bound_deg:
            first = k if first is None else first
        else:
            first = None
    return first


def periods_to_settle(error_deg: float, g_slope: float, bound_deg: float) -> float:
    """Periods until an error that decays by (1 + dg/dx) a period falls to the bound (0 if it is within)."""
    if abs(error_deg) <= bound_deg:
        return 0.0
    if not -1.0 < g_slope < 0.0:
        raise BenchError(f"the loop's slope {g_slope:.4g} a period gives no decay to extrapolate")
    return math.log(abs(error_deg) / bound_deg) / -math.log(1.0 + g_slope)


def phase_step_bench(setting: Setting) -> dict:
    """Steady state at 300 mV, then a step to 3 mV at a zero crossing of the cosine, the loop not reset
    (second review, case 2). The step run covers STEP_PERIODS after the step. The steady state at 3 mV is
    the one this run settles to: from the last period, V(X) less g / (dg/dx) and the edge's phase less
    (d phase/dx) g / (dg/dx), with the slopes of `slopes_at`. recover_ms counts from the step to the first
    period from which the edge stays within RECOVER_DEG of that phase; where the run ends outside, the rest
    is extrapolated: the error left decays by (1 + dg/dx) a period, and recover_extrapolated_ms says how
    much of recover_ms that is."""
    op = operating_point(setting)
    delay = {"rise": DEFAULT_DELAY_S, "fall": DEFAULT_DELAY_S}
    large = search(setting, STEP_FROM_MV, op["x"], op["slow"], delay, tag="_large")
    step = Step(amp_v=STEP_TO_MV * 1e-3, t_s=(1 + 0.25) * PERIOD_S)
    wave = transient(setting, "step", amp_v=STEP_FROM_MV * 1e-3, x0=large.x0, slow=large.slow,
                     periods=STEP_PERIODS + 2, delay_s=large.delay_s, step=step, save_nodes=[setting.nodes.x])
    periods = range(2, STEP_PERIODS + 2)
    phase = period_errors_deg(wave.t, wave.vd, periods, steady_deg=0.0)
    if math.isinf(phase[-1]):
        raise BenchError("the output does not toggle at 3 mV by the step run's last period")
    last = STEP_PERIODS + 1
    g = value_at(wave.t, wave.vx, (last + 1) * PERIOD_S) - value_at(wave.t, wave.vx, last * PERIOD_S)
    g_slope, phase_slope = slopes_at(STEP_TO_MV)
    steady_deg = phase[-1] - phase_slope * g / g_slope
    errors = [value - steady_deg for value in phase]
    first = recovered_after(errors, RECOVER_DEG)
    setting.note(f"step 300 -> 3 mV: last period g {g * 1e6:+.4f} uV, steady rising {steady_deg:.4f} deg; the "
                 "edge less that, period by period: "
                 + " ".join("none" if math.isinf(e) else f"{e:+.4f}" for e in errors))
    t_end = (STEP_PERIODS + 2) * PERIOD_S
    if first is not None:
        recover_s = (periods[first] + 0.75) * PERIOD_S - step.t_s
        extrapolated_s = 0.0
    else:
        extrapolated_s = periods_to_settle(errors[-1], g_slope, RECOVER_DEG) * PERIOD_S
        recover_s = t_end - step.t_s + extrapolated_s
    return {"recover_ms": recover_s * 1e3, "recover_extrapolated_ms": extrapolated_s * 1e3,
            "step_first_error_deg": abs(errors[0]) if not math.isinf(errors[0]) else 360.0,
            "step_end_error_deg": abs(errors[-1]), "residual_large_deg": large.residual_deg}


# ---------------------------------------------------------------- command

def setting_from_environment(args) -> Setting:
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    setting = Setting(header.resolve(), cells.resolve(), vdd, Path(os.environ["SIGNOFF_DIR"]).resolve())
    text = cells.read_text(errors="replace")
    setting.nodes = find_nodes(text)
    setting.note(f"nodes from {'the flat extracted' if setting.nodes.flat else 'a hierarchical'} netlist: X "
                 f"{setting.nodes.x}, {len(setting.nodes.loop)} loop nodes")
    if setting.nodes.flat:
        # the extracted netlist with its parallel fingers merged and its tied dummies dropped, an exact
        # reduction (gauge.netreduce) that takes a run's time down about 2.4 times
        try:
            reduced, counts = netreduce.reduce(text)
        except netreduce.ReduceError as error:
            raise BenchError(f"cannot reduce {cells}: {error}") from None
        setting.netlist = setting.folder / REDUCED_NAME
        setting.netlist.write_text(reduced)
        setting.note(f"reduced netlist {setting.netlist.name}: {counts['mos_in']} MOS read, {counts['mos_out']} "
                     f"written, {counts['dropped']} tied dummies dropped")
    if args.max_step_ns is not None:
        setting.max_step_s = args.max_step_ns * 1e-9
    if args.no_breakpoints:
        setting.breakpoint_step_s = None
    return setting


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gauge.phase_bench", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("phase", "phase_step"))
    parser.add_argument("--amplitudes", help="comma-separated mV peak (default: the nine of the bench)")
    parser.add_argument("--max-step-ns", type=float, help="the reference run's step (design review R7)")
    parser.add_argument("--no-breakpoints", action="store_true", help="no edge windows (reference run)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    setting = None
    try:
        setting = setting_from_environment(args)
        amplitudes = AMPLITUDES_MV
        if args.amplitudes:
            amplitudes = tuple(float(text) for text in args.amplitudes.split(","))
        figures = phase_bench(setting, amplitudes) if args.bench == "phase" else phase_step_bench(setting)
    except BenchError as error:
        print(f"phase bench failed: {error}", file=sys.stderr)
        if setting is not None:
            setting.note(f"FAILED: {error}")
            (setting.folder / LOG_NAME).write_text("\n".join(setting.log) + "\n")
        return 1
    setting.note(f"{setting.runs} ngspice runs in {time.monotonic() - started:.1f} s")
    (setting.folder / LOG_NAME).write_text("\n".join(setting.log) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
