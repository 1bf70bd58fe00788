"""GasP rings of jw_demo and their benches."""

import pathlib
import sys

WHAT = ("three rings of ten GasP stages: 6/4 stages with one full stage and with one empty stage, and "
        "one full stage with a 9/1 pair; each stage's fire drives a latch of the ring's data bit, which "
        "flips each lap")
STAGES = 10
RINGS = {"full1": ("jw_gasp64_f", "jw_gasp64_e"), "empty1": ("jw_gasp64_e", "jw_gasp64_f")}

# a ring of one full stage whose stages 3 and 4 are a 9/1 pair
RINGS91 = {"ring91_full1": ("jw_gasp64_f", "jw_gasp64_e", "jw_gasp64_e", "jw_gasp91_hl", "jw_gasp91_lh")
                           + ("jw_gasp64_e",) * (STAGES - 5)}

# the same ring with one empty stage, a bench ring only: master clear cannot set it alone
BENCH_RINGS91 = {"ring91_empty1": ("jw_gasp64_e", "jw_gasp64_f", "jw_gasp64_f", "jw_gasp91_hl", "jw_gasp91_lh")
                                  + ("jw_gasp64_f",) * (STAGES - 5)}


def all_rings():
    return list(RINGS) + list(RINGS91)


def pair_rings():
    """The rings with a 9/1 pair that have benches: jw_demo's and the bench ring."""
    return {**RINGS91, **BENCH_RINGS91}


def stage_cells(ring):
    """The cell of each stage of a ring: the odd one first in a 6/4 ring."""
    if ring in pair_rings():
        return list(pair_rings()[ring])
    odd, rest = RINGS[ring]
    return [odd] + [rest] * (STAGES - 1)


def holds_pair(ring):
    """Whether a ring's 9/1 pair is held by bench switches: in a ring with one empty stage, mc would
    clear both 9/1 pred wires EMPTY, so their mc pins are tied LO and switches hold the wires FULL."""
    return ring in BENCH_RINGS91 and stage_cells(ring).count("jw_gasp64_e") == 1


def state_wire(ring, i):
    return f"{ring}_sw{i % STAGES}"


def mc_net(ring):
    """The master clear of a ring's stages: the 6/4 rings share one buffer, and the ring with the 9/1
    pair has its own, since one jw_inv_1 passes its max_capacitance on thirty mc pins."""
    return f"{ring}_mc" if ring in pair_rings() else "mc_buffered"


def stage_clear(ring, cell):
    """The net on a stage's mc pin: LO for a held 9/1 pair."""
    return "0" if holds_pair(ring) and cell.startswith("jw_gasp91_") else mc_net(ring)


def stages(ring, prefix=""):
    """(instance, cell, {pin: net}) of each stage; stage i's pred is wire i - 1 and its succ wire i."""
    return [(f"{prefix}{ring}_stage{i}", cell,
             {"mc": stage_clear(ring, cell), "fire": f"{ring}_fire{i}",
              "pred": state_wire(ring, i - 1), "succ": state_wire(ring, i)})
            for i, cell in enumerate(stage_cells(ring))]


def data_wire(ring, i):
    return f"{ring}_data{i % STAGES}"


def flipped_wire(ring):
    return f"{ring}_data_flipped"


def latches(ring, prefix=""):
    """(instance, cell, {pin: net}) of each stage's latch and the inverter that flips the bit; latch i
    takes the bit from latch i - 1, and latch 0 takes its complement."""
    found = [(f"{prefix}{ring}_latch{i}", "jw_latch_1",
              {"D": data_wire(ring, i - 1) if i else flipped_wire(ring), "fire": f"{ring}_fire{i}",
               "Q": data_wire(ring, i)})
             for i in range(STAGES)]
    found.append((f"{prefix}{ring}_data_flip", "jw_inv_1", {"A": data_wire(ring, -1), "Y": flipped_wire(ring)}))
    return found


def ring_instances(ring, prefix=""):
    """(instance, cell, {pin: net}) of one ring's stages and latches, with mc_net(ring) as its master clear."""
    return stages(ring, prefix) + latches(ring, prefix)


def inputs():
    return ["mc"]


def outputs():
    return [f"{name}_data_out" for name in all_rings()]


def instances():
    """The rings with their latches, master clear buffered by two jw_inv_1, and the data bit of each
    ring to a block pin. A fire drives its latch alone: a buffer beside it passes the fire pin's
    max_capacitance, so the bit, which flips each lap, shows that the ring runs."""
    found = [("mc_inv0", "jw_inv_1", {"A": "mc", "Y": "mc_bar"}),
             ("mc_inv1", "jw_inv_1", {"A": "mc_bar", "Y": "mc_buffered"})]
    for name in RINGS91:
        found.append((f"{name}_mc_buffer", "jw_inv_1", {"A": "mc_bar", "Y": mc_net(name)}))
    for name in all_rings():
        found += ring_instances(name)
        found.append((f"{name}_data_buffer", "jw_inv_1", {"A": data_wire(name, 0), "Y": f"{name}_data_out"}))
    return found


# Ring benches ------------------------------------------------------------------------------------
BENCH_GENERATOR = "demo/rings.py"

# the stage whose pulses give laps and the lap time, and one stage of each form for its gates
LAP_STAGE = 5
LOADED_WIRE = 5

# a fixed simulated time a ring: at ss with 10 fF on one wire, at least 6 laps in the whole run and 4 in its second half
STOP_NS = {"full1": 40, "empty1": 30}
CLEAR_NS = 1
STEP_PS = 5

# the FO3 chain of benches/fo3.sp: stage 3 is measured, the stages after it load it by three
FO3_STAGES = 5


FO3_MEASURE = ("let half = 0.5 * v(vdd)[0]",
               "meas tran fo3_fall trig v(j2) val=$&half rise=1 targ v(j3) val=$&half fall=1",
               "meas tran fo3_rise trig v(j2) val=$&half fall=1 targ v(j3) val=$&half rise=1",
               "let fo3 = 0.5 * (fo3_fall + fo3_rise)",
               "let fo3_ps = fo3 * 1e12",
               "echo \"fo3_ps = $&fo3_ps\"")


def _fo3_chain():
    lines = ["* FO3 chain: stage 3 measured"]
    for i in range(1, FO3_STAGES + 1):
        source = "in" if i == 1 else f"j{i - 1}"
        lines.append(_instance(f"j{i}", "jw_inv_1", {"A": source, "Y": f"j{i}"}))
        for load in ("a", "b") + (("c",) if i == FO3_STAGES else ()):
            lines.append(_instance(f"j{i}{load}", "jw_inv_1", {"A": f"j{i}", "Y": f"j{i}{load}"}))
    return lines


def named_stages(ring, other=LAP_STAGE):
    """{form: stage} of the one odd stage and another stage, which are of the two forms."""
    cells = stage_cells(ring)
    return {cells[0][-1]: 0, cells[other][-1]: other}


def _instance(name, cell, pins):
    """A SPICE instance line in the cell's CDL port order, the rails on vdd and 0."""
    from jetway import build
    nets = dict(pins, VDD="vdd", VSS="0")
    return f"X{name} {' '.join(nets[pin] for pin in build.circuits()[cell].ports)} {cell}"


def start_levels(ring):
    """{state wire: level} that the ring starts from, each wire opposite to the level that its
    stage's master clear drives, so that a stage that does not clear leaves a wrong count of tokens."""
    from jetway import build
    found = {}
    for _, cell, pins in stages(ring):
        if pins["mc"] == "0":
            continue
        for drive in build.circuits()[cell].stage.drives:
            if drive.enable == "mc":
                found[pins[drive.wire]] = 1 - drive.level
    for wire, level in held_wires(ring).items():
        found[wire] = 1 - level
    return found


def _crossing(result, node, edge, after, before, which):
    """Control lines that set result to the first or last crossing of node's 50% level by edge
    ("rise" or "fall") between the times after and before, from the saved vectors."""
    sense = "(a lt 0) and (b ge 0)" if edge == "rise" else "(a ge 0) and (b lt 0)"
    pick = ("vecmin(tc * w + 1 * (1 - w))" if which == "first" else "vecmax(tc * w)")
    return [f"let x = v({node}) - half",
            "let a = x[0, n - 2]",
            "let b = x[1, n - 1]",
            f"let w = {sense} and (ta gt {after}) and (ta lt {before})",
            "let tc = ta + (0 - a) * (tb - ta) / (b - a + (b eq a))",
            f"let {result} = {pick}"]


def _gate_lines(form, gates, fire_rise, fire_fall):
    """Control lines for each gate's delay in ps, their spread, (max - min) / mean, and the fire
    width; and the names of the gates' figures."""
    lines = [f"let gate_{form}_{gate}_ps = ({expression}) * 1e12" for gate, expression in gates]
    names = [f"gate_{form}_{gate}_ps" for gate, _ in gates]
    lines += [f"let loop_{form} = vector({len(names)})"]
    lines += [f"let loop_{form}[{i}] = {name}" for i, name in enumerate(names)]
    lines += [f"let gate_spread_{form}_pct = 100 * (vecmax(loop_{form}) - vecmin(loop_{form})) / mean(loop_{form})",
              f"let fire_width_{form}_fo3 = ({fire_fall} - {fire_rise}) / fo3"]
    return lines, names


def _stage_gates(ring, form, stage, forward):
    """Control lines for one named 6/4 stage: in its first firing of the second half, the 50% delay
    of each gate around both five-gate loops, its latency from state wire to state wire along its
    gates, forward in a ring of one token and reverse in a ring of one bubble, and its fire width."""
    inner = f"x{ring}_stage{stage}"
    node = {"pred": state_wire(ring, stage - 1), "succ": state_wire(ring, stage), "fire": f"{ring}_fire{stage}",
            "pred_bar": f"{inner}.pred_bar", "go": f"{inner}.go", "go_bar": f"{inner}.go_bar",
            "fire_bar": f"{inner}.fire_bar"}
    t = f"t_{form}"
    lines = [f"* stage {stage}, jw_gasp64_{form}"]
    lines += _crossing(f"{t}_fire_rise", node["fire"], "rise", "half_time", "stop_time", "first")

    # the edges that lead up to the firing, the last of each before it
    if forward:
        chain = [("pred", "rise"), ("pred_bar", "fall"), ("go", "rise"), ("go_bar", "fall")]
    else:
        chain = [("succ", "fall"), ("go", "rise"), ("go_bar", "fall")]
    for net, edge in chain:
        lines += _crossing(f"{t}_{net}_{edge}", node[net], edge, f"{t}_fire_rise - lap_time", f"{t}_fire_rise", "last")

    # the edges of the pulse's two loops, the first of each after the firing
    for net, edge in [("pred", "fall"), ("pred_bar", "rise"), ("fire_bar", "fall"), ("succ", "rise"),
                      ("go", "fall"), ("go_bar", "rise"), ("fire", "fall")]:
        lines += _crossing(f"{t}_{net}_{edge}", node[net], edge, f"{t}_fire_rise", f"{t}_fire_rise + lap_time", "first")

    # N falls on the first of its inputs to rise
    lines += [f"let {t}_inputs = vector(2)", f"let {t}_inputs[0] = {t}_pred_bar_rise",
              f"let {t}_inputs[1] = {t}_succ_rise", f"let {t}_first_input = vecmin({t}_inputs)"]
    gates = [("D", f"{t}_pred_fall - {t}_fire_rise"),
             ("I1", f"{t}_pred_bar_rise - {t}_pred_fall"),
             ("I4", f"{t}_fire_bar_fall - {t}_fire_rise"),
             ("P", f"{t}_succ_rise - {t}_fire_bar_fall"),
             ("N", f"{t}_go_fall - {t}_first_input"),
             ("I2", f"{t}_go_bar_rise - {t}_go_fall"),
             ("I3", f"{t}_fire_fall - {t}_go_bar_rise")]
    body, names = _gate_lines(form, gates, f"{t}_fire_rise", f"{t}_fire_fall")
    lines += body

    # the path from state wire to state wire, gate by gate
    if forward:
        path = [("I1", f"{t}_pred_bar_fall - {t}_pred_rise"), ("N", f"{t}_go_rise - {t}_pred_bar_fall"),
                ("I2", f"{t}_go_bar_fall - {t}_go_rise"), ("I3", f"{t}_fire_rise - {t}_go_bar_fall"),
                ("I4", f"{t}_fire_bar_fall - {t}_fire_rise"), ("P", f"{t}_succ_rise - {t}_fire_bar_fall")]
        latency = f"fwd_{form}_fo3"
        span = f"({t}_succ_rise - {t}_pred_rise) / fo3"
    else:
        path = [("N", f"{t}_go_rise - {t}_succ_fall"), ("I2", f"{t}_go_bar_fall - {t}_go_rise"),
                ("I3", f"{t}_fire_rise - {t}_go_bar_fall"), ("D", f"{t}_pred_fall - {t}_fire_rise")]
        latency = f"rev_{form}_fo3"
        span = f"({t}_pred_fall - {t}_succ_fall) / fo3"
    for gate, expression in path:
        lines.append(f"let path_{form}_{gate}_ps = ({expression}) * 1e12")
    lines.append(f"let {latency} = {span}")
    printed = names + [f"gate_spread_{form}_pct", f"fire_width_{form}_fo3"]
    printed += [f"path_{form}_{gate}_ps" for gate, _ in path] + [latency]
    return lines, printed


def lap_reader(node, stop_ns, latency):
    """Control lines that read the pulses of node in the second half of a run of stop_ns: laps, their
    count (a stall leaves none); the lap time, the span of their rises over the count less one, as
    latency, a tenth of it in FO3; and the mean width of the pulses that rise and fall there. They
    need fo3 and half set before them."""
    return ["let n = length(time)",
            "let ta = time[0, n - 2]",
            "let tb = time[1, n - 1]",
            f"let stop_time = {stop_ns}e-9",
            f"let half_time = {stop_ns / 2}e-9",
            f"let x = v({node}) - half",
            "let a = x[0, n - 2]",
            "let b = x[1, n - 1]",
            "let tc = ta + (0 - a) * (tb - ta) / (b - a + (b eq a))",
            "let rises = (a lt 0) and (b ge 0) and (ta gt half_time)",
            "let laps = mean(rises) * length(rises)",
            "echo \"laps = $&laps\"",
            "if laps > 1",
            "let first_rise = vecmin(tc * rises + 1 * (1 - rises))",
            "let last_rise = vecmax(tc * rises)",
            "let lap_time = (last_rise - first_rise) / (laps - 1)",
            f"let {latency} = lap_time / {STAGES} / fo3",
            "let lap_fo3 = lap_time / fo3",
            f"echo \"{latency} = $&{latency}\"",
            "echo \"lap_fo3 = $&lap_fo3\"",
            "",
            "* the pulses that rise and fall inside the second half",
            "let falls = (a ge 0) and (b lt 0) and (ta gt first_rise)",
            "let fall_count = mean(falls) * length(falls)",
            "let rise_sum = mean(tc * rises) * length(rises)",
            "let fall_sum = mean(tc * falls) * length(falls)",
            "if fall_count < laps",
            "let rise_sum = rise_sum - last_rise",
            "end",
            "let fire_width_lap_fo3 = (fall_sum - rise_sum) / fall_count / fo3",
            "echo \"fire_width_lap_fo3 = $&fire_width_lap_fo3\"",
            "end"]


def deck(ring, stop_ns=None, step_ps=STEP_PS):
    """The ring bench of one ring of jw_demo: its stages, latches and master clear buffers from the
    same description, its own FO3 chain, and the measures. stop_ns and step_ps change the run for
    tests only."""
    latency = "fwd_fo3" if ring == "full1" else "rev_fo3"
    lines = [f"* ring_{ring} bench",
             f"* Generated by {BENCH_GENERATOR}; do not edit.",
             f"* the ring {ring} of jw_demo with its own FO3 chain, csw on state wire {LOADED_WIRE}",
             ".param csw=0",
             "Vdd vdd 0 {vdd}",
             f"Vmc mc 0 pwl(0 {{vdd}} {CLEAR_NS}n {{vdd}} {CLEAR_NS}.05n 0)",
             "Vin in 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)",
             "",
             "* master clear through the block's buffers, the ring and its data bit out"]
    parts = [(name, cell, pins) for name, cell, pins in instances() if name.startswith(("mc_inv", f"{ring}_"))]
    lines += [_instance(name, cell, pins) for name, cell, pins in parts]
    lines += [f"Ccsw {state_wire(ring, LOADED_WIRE)} 0 {{csw}}", "",
              "* start each state wire opposite to its clear: a stage that does not clear leaves the count wrong"]
    lines += [f".ic v({wire})={'{vdd}' if level else '0'}" for wire, level in sorted(start_levels(ring).items())]
    lines += ["", *_fo3_chain()]

    stop = stop_ns or STOP_NS[ring]
    wire = state_wire(ring, LAP_STAGE - 1)
    control = [".control",
               "set num_threads=1",
               f"tran 1p {stop}n 0 {step_ps}p",
               *FO3_MEASURE,
               "",
               "* pulses of the lap stage in the second half: a stall leaves none",
               *lap_reader(f"{ring}_fire{LAP_STAGE}", stop, latency),
               "",
               "if laps > 1",
               "* the lap stage's pred, 20 to 80%, in the second half: the stages' specify slew",
               "let low = 0.2 * v(vdd)[0]",
               "let high = 0.8 * v(vdd)[0]",
               f"meas tran wire_rise trig v({wire}) val=$&low rise=1 td={stop / 2}n targ v({wire}) val=$&high rise=1 td={stop / 2}n",
               f"meas tran wire_fall trig v({wire}) val=$&high fall=1 td={stop / 2}n targ v({wire}) val=$&low fall=1 td={stop / 2}n",
               "let wire_rise_ps = wire_rise * 1e12",
               "let wire_fall_ps = wire_fall * 1e12",
               "echo \"wire_rise_ps = $&wire_rise_ps\"",
               "echo \"wire_fall_ps = $&wire_fall_ps\""]
    printed = []
    for form, stage in sorted(named_stages(ring).items()):
        body, names = _stage_gates(ring, form, stage, ring == "full1")
        control += ["", *body]
        printed += names
    control += [f"echo \"{name} = $&{name}\"" for name in printed]
    control += ["", "* the worse of the two forms", "let widths = vector(2)", "let widths[0] = fire_width_e_fo3",
                "let widths[1] = fire_width_f_fo3", "let fire_width_fo3 = vecmax(widths)",
                "echo \"fire_width_fo3 = $&fire_width_fo3\""]
    if ring == "full1":
        control += ["let spreads = vector(2)", "let spreads[0] = gate_spread_e_pct", "let spreads[1] = gate_spread_f_pct",
                    "let gate_spread_pct = vecmax(spreads)", "echo \"gate_spread_pct = $&gate_spread_pct\""]
    control += ["end", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


# Ring benches of the 9/1 pair ---------------------------------------------------------------------
# a fixed simulated time a ring: at ss with 10 fF on any of the pair's wires, at least 6 laps in its second half
STOP91_NS = {"ring91_full1": 72, "ring91_empty1": 42}

# the switches that hold the pair's pred wires FULL let go just before mc falls at CLEAR_NS
HOLD_OPEN_NS = (0.9, 0.95)
HOLD_SIEMENS = "1m"

# the 6/4 stage of the ring's common form that is named, two stages clear of the pair's wires
PAIR_OTHER_STAGE = 7

# the gates from pred to succ of a 9/1 stage and the net that each drives, by form
PATH91 = ("I1", "I2", "I3", "G4", "AND", "I6", "I7", "I8", "F")
NETS91 = {"hl": ("pred_1", "pred_2", "pred_3", "pred_4", "go_bar", "fire", "fire_bar", "fill", "succ"),
          "lh": ("pred_1", "pred_2", "pred_3", "pred_4", "go", "go_bar", "fire", "fire_bar", "succ")}


def pair_stages(ring):
    """{form: stage} of a ring's 9/1 pair."""
    return {cell[-2:]: i for i, cell in enumerate(stage_cells(ring)) if cell.startswith("jw_gasp91_")}


def check_pair_ring(ring):
    """Refuse a pair ring that its bench cannot set: one jw_gasp91_hl followed by one jw_gasp91_lh,
    one odd 6/4 stage, and in a ring of one bubble the empty stage's pred a wire between two 6/4
    stages, since after lh the empty stage's clear would hold lh's succ EMPTY while lh, its mc tied
    LO and its pred held FULL, fires against it for the whole clear."""
    cells = stage_cells(ring)
    pair = pair_stages(ring)
    if len(cells) != STAGES or sorted(pair) != ["hl", "lh"] or len(pair) != cells.count("jw_gasp91_hl") + cells.count("jw_gasp91_lh"):
        raise ValueError(f"{ring}: a pair ring has ten stages with one jw_gasp91_hl and one jw_gasp91_lh")
    if pair["lh"] != (pair["hl"] + 1) % STAGES:
        raise ValueError(f"{ring}: jw_gasp91_lh must follow jw_gasp91_hl")
    counts = {cell: cells.count(cell) for cell in ("jw_gasp64_e", "jw_gasp64_f")}
    if sorted(counts.values()) != [1, STAGES - 3]:
        raise ValueError(f"{ring}: a pair ring has one odd 6/4 stage, not {counts}")
    if counts["jw_gasp64_e"] == 1 and not holds_pair(ring):
        raise ValueError(f"{ring}: a ring of one bubble needs the bench's switches; it is a bench ring only")
    if holds_pair(ring):
        empty = cells.index("jw_gasp64_e")
        if not (cells[empty - 1].startswith("jw_gasp64_") and cells[empty].startswith("jw_gasp64_")):
            raise ValueError(f"{ring}: the empty stage {empty} takes its pred from {cells[empty - 1]}; "
                             "its pred must be a wire between two 6/4 stages")


def held_wires(ring):
    """{state wire: level} that the bench's switches hold during master clear: each 9/1 pred FULL."""
    from cells.gasp91.circuit import FULL
    if not holds_pair(ring):
        return {}
    return {state_wire(ring, stage - 1): FULL[form]["pred"] for form, stage in sorted(pair_stages(ring).items())}


def loaded_wires(ring):
    """{csw_wire: state wire}: 1 the wire into hl, 2 between hl and lh, 3 out of lh."""
    pair = pair_stages(ring)
    return {1: state_wire(ring, pair["hl"] - 1), 2: state_wire(ring, pair["hl"]), 3: state_wire(ring, pair["lh"])}


def pair_bench_instances(ring):
    """(instance, cell, {pin: net}) of a pair ring's bench: the first master clear inverter of the
    block, the ring's own mc buffer, its stages and latches and its data buffer, as in jw_demo."""
    head = [("mc_inv0", "jw_inv_1", {"A": "mc", "Y": "mc_bar"}),
            (f"{ring}_mc_buffer", "jw_inv_1", {"A": "mc_bar", "Y": mc_net(ring)})]
    return head + ring_instances(ring) + [(f"{ring}_data_buffer", "jw_inv_1",
                                           {"A": data_wire(ring, 0), "Y": f"{ring}_data_out"})]


def clear_reader(fires, clear):
    """Control lines that set clear_fires to the count of pulses on the fire nodes while clear is
    above its 50% level: each rise through 50% there, and each fire above 50% at the start. They
    need half set before them."""
    lines = ["let n = length(time)",
             f"let clear_level = v({clear}) - half",
             "let clearing = clear_level[0, n - 2] ge 0"]

    # one name a node, so that a node that cannot be read leaves clear_fires unset
    for k, node in enumerate(fires):
        level = f"clear_fire{k}"
        lines += [f"let {level} = v({node}) - half",
                  f"let clear_rises{k} = ({level}[0, n - 2] lt 0) and ({level}[1, n - 1] ge 0) and clearing",
                  f"let clear_count{k} = mean(clear_rises{k}) * length(clear_rises{k})"
                  f" + ({level}[0] ge 0) * (clear_level[0] ge 0)"]
    lines.append("let clear_fires = " + " + ".join(f"clear_count{k}" for k in range(len(fires))))
    return lines + ['echo "clear_fires = $&clear_fires"']


def _edge(form, k):
    """The edge of pred (k = 0) or of the k-th net of NETS91 when the stage fires."""
    from cells.gasp91.circuit import FULL
    return "rise" if (k % 2 == 0) == (FULL[form]["pred"] == 1) else "fall"


def _other(edge):
    return "fall" if edge == "rise" else "rise"


def _pair_gates(ring, form, stage, forward):
    """Control lines for one 9/1 stage: in its first firing of the second half, the 50% delay of each
    gate around both five-gate loops, its latency at its own state wires and its fire width."""
    inner = f"x{ring}_stage{stage}"
    chain = ["pred", *NETS91[form]]
    node = {"pred": state_wire(ring, stage - 1), "succ": state_wire(ring, stage), "fire": f"{ring}_fire{stage}"}
    probe = {net: node.get(net, f"{inner}.{net}") for net in chain}
    at = {net: f"t_{form}_{net}" for net in chain}
    fire = chain.index("fire")
    lines = [f"* stage {stage}, jw_gasp91_{form}"]
    lines += _crossing(at["fire"], probe["fire"], "rise", "half_time", "stop_time", "first")

    # walk back from fire, the last of each edge before the next: to pred forward, to the AND in reverse
    gate_out = chain.index("pred_4") + 1
    for k in range(fire - 1, -1 if forward else gate_out - 1, -1):
        net = chain[k]
        lines += _crossing(at[net], probe[net], _edge(form, k), f"{at[chain[k + 1]]} - lap_time", at[chain[k + 1]], "last")

    # the AND's last input: pred_4 forward, succ turning EMPTY in reverse
    if forward:
        last_input = at["pred_4"]
    else:
        last_input = f"t_{form}_succ_empty"
        lines += _crossing(last_input, probe["succ"], _other(_edge(form, len(chain) - 1)),
                           f"{at[chain[gate_out]]} - lap_time", at[chain[gate_out]], "last")

    # walk on from fire to succ, the first of each edge after the one before
    for k in range(fire + 1, len(chain)):
        net = chain[k]
        lines += _crossing(at[net], probe[net], _edge(form, k), at[chain[k - 1]], f"{at[chain[k - 1]]} + lap_time", "first")
    lines += _crossing(f"t_{form}_fire_fall", probe["fire"], "fall", at["fire"], f"{at['fire']} + lap_time", "first")

    # the drain and the pred loop's reset, each the first after the one before
    resets = {"pred": f"t_{form}_pred_drained"}
    resets.update({net: f"t_{form}_{net}_reset" for net in chain[1:gate_out]})
    lines += _crossing(resets["pred"], probe["pred"], _other(_edge(form, 0)), last_input, f"{last_input} + lap_time", "first")
    for k in range(1, gate_out):
        net, before = chain[k], resets[chain[k - 1]]
        lines += _crossing(resets[net], probe[net], _other(_edge(form, k)), before, f"{before} + lap_time", "first")

    # each gate once, around the pred loop and then the succ loop
    gates = [("D", f"{resets['pred']} - {last_input}")]
    gates += [(gate, f"{resets[chain[k + 1]]} - {resets[chain[k]]}") for k, gate in enumerate(PATH91[:gate_out - 1])]
    gates += [("AND", f"{at[chain[gate_out]]} - {last_input}")]
    gates += [(gate, f"{at[chain[k + 1]]} - {at[chain[k]]}") for k, gate in enumerate(PATH91) if k >= gate_out]
    body, names = _gate_lines(form, gates, at["fire"], f"t_{form}_fire_fall")
    lines += body

    # the latency at the stage's own wires, gate by gate
    if forward:
        path = [(gate, f"{at[chain[k + 1]]} - {at[chain[k]]}") for k, gate in enumerate(PATH91)]
        latency, span = f"fwd_{form}_fo3", f"({at['succ']} - {at['pred']}) / fo3"
    else:
        path = [("D", f"{resets['pred']} - {last_input}")]
        latency, span = f"rev_{form}_fo3", f"({resets['pred']} - {last_input}) / fo3"
    for gate, expression in path:
        lines.append(f"let path_{form}_{gate}_ps = ({expression}) * 1e12")
    lines.append(f"let {latency} = {span}")
    printed = names + [f"gate_spread_{form}_pct", f"fire_width_{form}_fo3"]
    printed += [f"path_{form}_{gate}_ps" for gate, _ in path] + [latency]
    return lines, printed


def pair_deck(ring, stop_ns=None, step_ps=STEP_PS):
    """The ring bench of a ring with the 9/1 pair: its stages, latches and master clear buffers,
    the switches of a held pair, its own FO3 chain, and the measures. stop_ns and step_ps change the
    run for tests only."""
    check_pair_ring(ring)
    forward = not holds_pair(ring)
    where = f"the ring {ring} of jw_demo" if ring in RINGS91 else f"the bench ring {ring}, jw_demo's ring91_full1 with one bubble"
    lines = [f"* {ring} bench",
             f"* Generated by {BENCH_GENERATOR}; do not edit.",
             f"* {where}, its own FO3 chain, and csw on the state wire that csw_wire names",
             ".param csw=0 csw_wire=1",
             "Vdd vdd 0 {vdd}",
             f"Vmc mc 0 pwl(0 {{vdd}} {CLEAR_NS}n {{vdd}} {CLEAR_NS}.05n 0)",
             "Vin in 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)",
             "",
             "* master clear through the ring's buffers, the ring and its data bit out"]
    lines += [_instance(name, cell, pins) for name, cell, pins in pair_bench_instances(ring)]
    lines += ["", "* csw on one of the pair's wires: 1 into hl, 2 between hl and lh, 3 out of lh"]
    lines += [f"Ccsw{number} {wire} 0 {{csw * (csw_wire == {number})}}" for number, wire in loaded_wires(ring).items()]

    # hold the pair's pred wires FULL through a conductance that the hold node turns off
    held = held_wires(ring)
    if held:
        opened, off = HOLD_OPEN_NS
        lines += ["", f"* hold each 9/1 pred FULL until {opened} to {off} ns, before mc falls",
                  f"Vhold hold 0 pwl(0 1 {opened}n 1 {off}n 0)"]
        for wire, level in sorted(held.items()):
            target = f"v({wire}) - v(vdd)" if level else f"v({wire})"
            lines.append(f"Bhold_{wire} {wire} 0 I = v(hold) * ({target}) * {HOLD_SIEMENS}")

    lines += ["", "* start each state wire opposite to its clear or its hold: a stage or a switch that does not act leaves the count wrong"]
    lines += [f".ic v({wire})={'{vdd}' if level else '0'}" for wire, level in sorted(start_levels(ring).items())]
    lines += ["", *_fo3_chain()]

    stop = stop_ns or STOP91_NS[ring]
    pair = pair_stages(ring)
    control = [".control",
               "set num_threads=1",
               f"tran 1p {stop}n 0 {step_ps}p",
               *FO3_MEASURE,
               ""]
    if held:
        control += ["* 9/1 pulses while the ring's mc is HI",
                    *clear_reader([f"{ring}_fire{stage}" for _, stage in sorted(pair.items())], mc_net(ring)), ""]
    control += ["* pulses of the lap stage in the second half: a stall leaves none",
                *lap_reader(f"{ring}_fire{LAP_STAGE}", stop, "fwd_fo3" if forward else "rev_fo3"),
                "",
                "if laps > 1"]
    printed = []
    for form, stage in sorted(pair.items()):
        body, names = _pair_gates(ring, form, stage, forward)
        control += ["", *body]
        printed += names
    for form, stage in sorted(named_stages(ring, PAIR_OTHER_STAGE).items()):
        body, names = _stage_gates(ring, form, stage, forward)
        control += ["", *body]
        printed += names
    control += [f"echo \"{name} = $&{name}\"" for name in printed]
    if forward:
        control += ["", "* the worse of the two 9/1 forms", "let spreads = vector(2)",
                    "let spreads[0] = gate_spread_hl_pct", "let spreads[1] = gate_spread_lh_pct",
                    "let gate_spread_pct = vecmax(spreads)", "echo \"gate_spread_pct = $&gate_spread_pct\""]
    control += ["end", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def write_benches(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for ring in RINGS:
        path = folder / f"ring_{ring}.sp"
        path.write_text(deck(ring))
        print(f"rings: wrote {path}")
    for ring in pair_rings():
        path = folder / f"{ring}.sp"
        path.write_text(pair_deck(ring))
        print(f"rings: wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python -m demo.rings OUT_FOLDER")
    write_benches(sys.argv[1])
