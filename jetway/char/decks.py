"""Decks of arcs, pin capacitance and leakage."""

import dataclasses

from . import grids
from .sim import header

NS = grids.NS
PF = grids.PF
START_NS = grids.START_NS
END_MARGIN_NS = grids.END_MARGIN_NS


def ramp_ns(slew_ns):
    """A straight ramp's full time for a slew between the library's slew thresholds."""
    return slew_ns / (grids.SLEW_HIGH - grids.SLEW_LOW)


def window_ns(slew_ns, load_pf, settle_ns_per_pf=grids.SETTLE_NS_PER_PF):
    """Time from an input edge's start until the output has settled."""
    return ramp_ns(slew_ns) + grids.SETTLE_NS + settle_ns_per_pf * load_pf


@dataclasses.dataclass(frozen=True)
class Point:
    """One input edge from the operating point, and the time for the output to settle; lead_ns
    delays the edge for what a deck does before it."""
    slew_ns: float
    load_pf: float
    lead_ns: float = 0
    settle_ns_per_pf: float = grids.SETTLE_NS_PER_PF

    @property
    def start(self):
        return START_NS + self.lead_ns

    @property
    def ramp(self):
        return ramp_ns(self.slew_ns)

    @property
    def window(self):
        return window_ns(self.slew_ns, self.load_pf, self.settle_ns_per_pf)

    @property
    def end(self):
        return self.start + self.window

    @property
    def stop(self):
        return self.end + END_MARGIN_NS

    @property
    def step(self):
        return min(grids.STEP_MAX_NS, self.ramp * grids.STEP_SHARE)


def instance(cell, ports):
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


def supplies():
    return ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]


def held(pin, level, vdd):
    return f"v{pin.lower()} {pin.lower()} 0 {level * vdd:g}"


def driven(pin):
    """The pin's ramp source; each run sets its points."""
    return f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1e-10 0 2e-10 0)"


def pwl(pin, points):
    """Set a PWL source's (time in ns, level in V) points for the next run."""
    text = " ".join(f"{_number(t * NS)} {v:g}" for t, v in points)
    return f"alter @v{pin.lower()}[pwl] = [ {text} ]"


def _number(value):
    return f"{value:.6g}"


def run_line(point):
    return f"tran {_number(point.step * NS)} {_number(point.stop * NS)} 0 {_number(point.step * NS)}"


def point_lines(point, input_edge, vdd, pin, load=True):
    """Set one edge of the pin at a point and run it from the operating point; a separate run for
    each edge, so that no edge starts from a state that the other left half settled."""
    v0, v1 = (0, vdd) if input_edge == "rise" else (vdd, 0)
    lines = [pwl(pin, [(0, v0), (point.start, v0), (point.start + point.ramp, v1)])]
    if load:
        lines.append(f"alter cload = {_number(point.load_pf * PF)}")
    return lines + [run_line(point)]


def edges(sense):
    """Output edges at the input's rising and falling edge."""
    if sense == "positive_unate":
        return ("rise", "fall")
    if sense == "negative_unate":
        return ("fall", "rise")
    raise ValueError(f"a {sense} arc has no single output edge for each input edge")


def edge_measures(names, e, k, point, vdd, related, input_edge, output, output_edge):
    """Measure and echo one edge of point k, run e: delay, output slew, the supply's charge and its
    current at both ends of the window, and the output's level at the end; adds the names."""
    half = vdd * grids.DELAY_THRESHOLD
    low, high = vdd * grids.SLEW_LOW, vdd * grids.SLEW_HIGH
    pin, out = related.lower(), output.lower()
    td, end = _number(point.start * NS), _number(point.end * NS)
    first, second = (low, high) if output_edge == "rise" else (high, low)
    measures = {
        f"d{e}_{k}": f"trig v({pin}) val={half:g} {input_edge}=1 td={td} "
                     f"targ v({out}) val={half:g} {output_edge}=1 td={td}",
        f"s{e}_{k}": f"trig v({out}) val={first:g} {output_edge}=1 td={td} "
                     f"targ v({out}) val={second:g} {output_edge}=1 td={td}",
        f"q{e}_{k}": f"integ i(vvdd) from={td} to={end}",
        f"a{e}_{k}": f"find i(vvdd) at={td}",
        f"b{e}_{k}": f"find i(vvdd) at={end}",
        f"v{e}_{k}": f"find v({out}) at={end}",
    }
    lines = []
    for name, measure in measures.items():
        lines += [f"meas tran {name} {measure}", f'echo "@@ {name} $&{name}"']
        names.append(name)
    return lines


def arc(cell, ports, netlist, corner, related, output, side, sense, points):
    """Deck text and the names it echoes for one arc over its points."""
    vdd = corner["vdd"]
    lines = header(corner, netlist, f"{cell} {related} to {output} at {corner['name']}")
    lines.append(instance(cell, ports))
    lines += supplies()
    lines.append(driven(related))
    lines += [held(pin, level, vdd) for pin, level in side.items()]
    lines.append(f"cload {output.lower()} 0 1e-15")
    lines.append(".control")
    names = []
    for k, point in enumerate(points):
        for e, (input_edge, output_edge) in enumerate(zip(("rise", "fall"), edges(sense)), 1):
            lines += point_lines(point, input_edge, vdd, related)
            lines += edge_measures(names, e, k, point, vdd, related, input_edge, output, output_edge)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def enable_edges(sense):
    """The enable pin's edges that drive and that float a three-state output, by the sense of its
    three_state expression in the pin."""
    if sense == "negative_unate":
        return ("rise", "fall")
    if sense == "positive_unate":
        return ("fall", "rise")
    raise ValueError(f"a {sense} enable neither drives nor floats the output on one edge")


def disable_measures(names, e, k, point, vdd, related, input_edge, output, level):
    """Measure and echo the disable of point k, run e: the output's driven level just before the
    edge, and the time from the pin's 50% crossing until the output has left that level by the
    library's share of the swing; adds the names."""
    half = vdd * grids.DELAY_THRESHOLD
    step = vdd * grids.THREE_STATE_MOVE * (-1 if level else 1)
    away = "fall" if level else "rise"
    pin, out = related.lower(), output.lower()
    td = _number(point.start * NS)
    driven, moved, delay = f"u{e}_{k}", f"m{e}_{k}", f"d{e}_{k}"
    lines = [f"meas tran {driven} find v({out}) at={td}",
             f"let {moved} = {driven} + {step:g}",
             f"meas tran {delay} trig v({pin}) val={half:g} {input_edge}=1 td={td} "
             f"targ v({out}) val=$&{moved} {away}=1 td={td}"]
    for name in (driven, delay):
        lines.append(f'echo "@@ {name} $&{name}"')
        names.append(name)
    return lines


def three_state(cell, ports, netlist, corner, related, output, side, level, sense, points):
    """Deck text and names of an enable pin's two edges with the output's data at one level. Run 1
    drives the output from the other rail, where a hold resistor to that rail keeps it while it
    floats; run 2 floats it from the level, and a weak pull resistor to the other rail moves it."""
    vdd = corner["vdd"]
    out = output.lower()
    lines = header(corner, netlist, f"{cell} {related} to {output} three-state at {level} at {corner['name']}")
    lines.append(instance(cell, ports))
    lines += supplies()
    lines.append(driven(related))
    lines += [held(pin, value, vdd) for pin, value in side.items()]
    lines.append(f"cload {out} 0 1e-15")
    lines.append(f"rpull {out} {'0' if level else 'vdd'} {_number(grids.THREE_STATE_HOLD_OHM)}")
    lines.append(".control")
    names = []
    enable, disable = enable_edges(sense)
    output_edge = "rise" if level else "fall"
    for k, point in enumerate(points):
        lines.append(f"alter rpull = {_number(grids.THREE_STATE_HOLD_OHM)}")
        lines += point_lines(point, enable, vdd, related)
        lines += edge_measures(names, 1, k, point, vdd, related, enable, output, output_edge)
        late = dataclasses.replace(point, settle_ns_per_pf=max(point.settle_ns_per_pf,
                                                               grids.THREE_STATE_SETTLE_NS_PER_PF))
        lines.append(f"alter rpull = {_number(grids.THREE_STATE_PULL_OHM)}")
        lines += point_lines(late, disable, vdd, related)
        lines += disable_measures(names, 2, k, late, vdd, related, disable, output, level)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def capacitance(cell, ports, netlist, corner, pin, side, output_loads, point):
    """Deck text and names for the charge into one input pin as it rises and as it falls."""
    vdd = corner["vdd"]
    lines = header(corner, netlist, f"{cell} capacitance of {pin} at {corner['name']}")
    lines.append(instance(cell, ports))
    lines += supplies()
    lines.append(driven(pin))
    lines += [held(name, level, vdd) for name, level in side.items()]
    lines += [f"c{output.lower()} {output.lower()} 0 {_number(load * PF)}" for output, load in output_loads.items()]
    lines.append(".control")
    names = []
    for e, input_edge in enumerate(("rise", "fall"), 1):
        lines += point_lines(point, input_edge, vdd, pin, load=False)
        name = f"q{e}"
        lines.append(f"meas tran {name} integ i(v{pin.lower()}) from={_number(point.start * NS)} "
                     f"to={_number(point.end * NS)}")
        lines.append(f'echo "@@ {name} $&{name}"')
        names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def rest_measures(names, k, watched):
    """Find the operating point of state k and echo the branch currents of the supply and of each
    watched source; adds the names."""
    lines = ["op"]
    for name, source in [(f"l_{k}", "vvdd")] + [(f"w{n}_{k}", f"v{pin.lower()}") for n, pin in enumerate(watched)]:
        lines += [f"let {name} = {source}#branch", f'echo "@@ {name} $&{name}"']
        names.append(name)
    return lines


def leakage(cell, ports, netlist, corner, pins, states, watched):
    """Deck text and names for the supply current, and the current of each watched source, in
    each state of the pins at rest."""
    vdd = corner["vdd"]
    lines = header(corner, netlist, f"{cell} leakage at {corner['name']}")
    lines.append(instance(cell, ports))
    lines += supplies()
    lines += [held(pin, 0, vdd) for pin in pins]
    lines.append(".control")
    names = []
    for k, state in enumerate(states):
        lines += [f"alter v{pin.lower()} dc={level * vdd:g}" for pin, level in state.items()]
        lines += rest_measures(names, k, watched)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names
