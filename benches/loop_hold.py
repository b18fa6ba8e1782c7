"""Loop bench stand-in run held in lock, which hands the pump's, bias's and DTC's state to the top deck."""

import os
import re

import numpy as np

import measure as wv
from measure import MeasureError
from loop_run import PHASES, ROOT, T_REF, judge_reversals, pair_errors, place_reference, reference_pwl, say
from loop_standin import code_before, logged_codes, standin_deck, standin_div_edges


# blocks whose nodes are handed over: instance, cell; nets that join only these blocks
HANDED = (("xcp", "cp"), ("xbias", "bias"), ("xdtc", "dtc"))
HANDED_NETS = ("iref_cp",)
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4}
HOLD_CYCLES = 35             # cycles after the PFD turns on before the first state: the pump within 0.05 mV at tt
QUIET_LEAD = 0.6e-9          # state taken this long before a reference pulse leaves its source
STATE_LINE = re.compile(r"^state(\d+)_(\d+)\s*=\s*(\S+)\s*$", re.M)


def subcircuits(text):
    """Each .subckt of a netlist: name -> (pins, element lines as word lists), lower case.

    Continuation lines are joined and comments dropped; a .subckt inside another, or one left
    open, fails.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {words[1]} inside .subckt {current}")
            if len(words) < 2:
                raise MeasureError("a .subckt with no name")
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word and word != "params:"]
            cells[current] = (pins, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends outside a .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            cells[current][1].append(words)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return cells


def element_nodes(words):
    """(nodes, subcircuit) of one element line; the subcircuit is None for a primitive."""
    kind = words[0][0]
    if kind == "x":
        plain = []
        for word in words[1:]:
            if "=" in word or word == "params:":
                break
            plain.append(word)
        if len(plain) < 2:
            raise MeasureError(f"instance {words[0]}: no nodes and subcircuit")
        return plain[:-1], plain[-1]
    count = ELEMENT_NODES.get(kind)
    if count is None or len(words) < count + 1:
        raise MeasureError(f"element {words[0]}: not a line the hand-over reads")
    return words[1:count + 1], None


def internal_nodes(cells, cell, prefix):
    """Nodes inside an instance of cell, and inside its own subcircuits, named as ngspice flattens them."""
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    pins, elements = cells[cell]
    found = []
    for words in elements:
        nodes, child = element_nodes(words)
        found += [prefix + node for node in nodes if node not in pins and node != "0"]
        if child in cells:
            found += internal_nodes(cells, child, f"{prefix}{words[0]}.")
    return list(dict.fromkeys(found))


def state_nodes(text, handed=HANDED, nets=HANDED_NETS):
    """The nodes handed from the stand-in deck to the top deck: the handed blocks' insides and nets."""
    cells = subcircuits(text)
    nodes = list(nets)
    for instance, cell in handed:
        inside = internal_nodes(cells, cell, f"{instance}.")
        if not inside:
            raise MeasureError(f"{cell} has no internal node to hand over")
        nodes += inside
    return list(dict.fromkeys(nodes))


def state_lines(nodes, times):
    """.save and .meas lines that read every node at each hand-over time."""
    lines = [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8])
             for start in range(0, len(nodes), 8)]
    for index, when in enumerate(times):
        lines += [f".meas tran state{index}_{number} find v({node}) at={when:.6e}" for number, node in enumerate(nodes)]
    return "\n".join(lines)


def read_states(text, nodes, count):
    """The node voltages at each hand-over time from a run's log: count dicts of node to volts.

    Every node at every time must be there once with a finite value (ngspice prints the
    measurements twice after a stopped run; the last line of each counts).
    """
    found = {}
    for index, number, value in STATE_LINE.findall(text):
        try:
            volts = float(value)
        except ValueError:
            raise MeasureError(f"state{index}_{number}: '{value}' is not a number") from None
        if not np.isfinite(volts):
            raise MeasureError(f"state{index}_{number}: {value}")
        found[(int(index), int(number))] = volts
    states = []
    for index in range(count):
        missing = [nodes[number] for number in range(len(nodes)) if (index, number) not in found]
        if missing:
            raise MeasureError(f"hand-over state {index}: no value for {len(missing)} nodes, first {missing[0]}")
        states.append({node: found[(index, number)] for number, node in enumerate(nodes)})
    extra = [key for key in found if key[0] >= count or key[1] >= len(nodes)]
    if extra:
        raise MeasureError(f"hand-over: a measurement state{extra[0][0]}_{extra[0][1]} beyond the {count} states "
                           f"of {len(nodes)} nodes")
    return states


def state_ic(values, prefix="", per_line=6):
    """Entries of an .ic line for the handed nodes, with continuation lines."""
    if not values:
        raise MeasureError("an empty hand-over state")
    entries = [f"v({prefix}{node})={volts:.6g}" for node, volts in values.items()]
    return "\n+ ".join(" ".join(entries[start:start + per_line]) for start in range(0, len(entries), per_line))


def residue(index, frac):
    """The accumulator's 16-bit residue read at div edge index (the first edge is 0)."""
    return (index * frac) & 0xFFFF


def matching_state(states, index, frac, phases=PHASES):
    """The hand-over state taken before the div edge of the same residue phase as index.

    states maps div edge indices to states. Returns (edge index, state, residue difference in
    LSB); a phase with no state, or two, fails.
    """
    found = [edge for edge in states if (edge - index) % phases == 0]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} hand-over states of the residue phase of div edge {index}, one needed "
                           f"(states at edges {sorted(states)})")
    edge = found[0]
    difference = (residue(index, frac) - residue(edge, frac) + 0x8000) % 0x10000 - 0x8000
    return edge, states[edge], difference


def handed_text(bench):
    """The netlist text the handed blocks come from: the cells and the DTC's two-cell wrapper."""
    return open(bench.netlist).read() + "\n" + open(os.path.join(ROOT, "spice", "dtc.spice")).read()


def hold_run(bench, common, frac, gain, dtc, vlock, cycles=HOLD_CYCLES, name="hold"):
    """The stand-in loop held at its own lock point; the handed nodes at the quiet part of PHASES cycles.

    vctrl and v1 start at the stand-in's lock point, presets off, and the reference is placed so
    that div meets refd; the PFD turns on after the pre-roll. After cycles compared cycles the
    pump and its bias run at their levels, and the handed nodes are read QUIET_LEAD before each of
    the next PHASES reference pulses leaves its source (ref low, the DTC's plates cleared, the pump
    off); the run ends there. Returns the states by the div edge index each comes before, and how
    the run was placed, which the phase step's run repeats.
    """
    ic = f"v(vctrl)={vlock:.5f} v(v1)={vlock:.5f}"
    preset = "* presets off\nrpre1 pre1 0 1k"
    dry = standin_div_edges(bench, f"{name}_start", common, frac, gain, preset, ic)
    ref_delay, enable, first, edge = place_reference(dry, frac, gain, dtc, 0.0)
    chosen = int(np.argmin(np.abs(dry - first)))
    # reference pulse edge + j meets div edge chosen + j
    indices = [chosen + cycles + phase for phase in range(PHASES)]
    times = [ref_delay + (edge + cycles + phase) * T_REF - QUIET_LEAD for phase in range(PHASES)]
    stop = times[-1] + 0.1e-9
    nodes = state_nodes(handed_text(bench))
    logic = f"{name}_logic"
    bench.verilog("settle_logic", [("FRAC", frac), ("GAIN", gain), ("HOLD", "1e12"), ("LATEST", "1e12"),
                                   ("START", f"{enable * 1e12:.1f}")], ["settle_logic.sv"], output=logic)
    lines = preset + "\n* the handed nodes, read at the quiet part of five cycles\n" + state_lines(nodes, times)
    text = standin_deck(bench, name, f"held at its lock point {vlock:.5f} V, {len(nodes)} nodes handed over",
                        common, reference_pwl(ref_delay, stop), lines, ic, enable, stop, logic, minutes=40)
    states = dict(zip(indices, read_states(text, nodes, len(times))))
    data = bench.table(f"{name}.txt")
    t = data["time"]
    refd = wv.crossings(t, data["v(refd)"], bench.vdd / 2, "rise")
    div = wv.crossings(t, data["v(div)"], bench.vdd / 2, "rise")
    compared, errors = pair_errors(refd, div, enable)
    paired = [div[np.argmin(np.abs(div - when))] for when in compared]
    if int(np.argmin(np.abs(div - paired[0]))) != chosen:
        raise MeasureError(f"{name}: the first compared div edge is not edge {chosen} of the start run")
    # each state lies in the cycle after compared cycle cycles + phase - 1 (the run ends before the last one's refd)
    if len(compared) < cycles + PHASES - 1 or not all(
            compared[cycles + phase - 1] < when < compared[cycles + phase - 1] + T_REF for phase, when in enumerate(times)):
        raise MeasureError(f"{name}: the hand-over times do not fall between the compared cycles they were meant for")
    judge_reversals(bench.reversals[name], None, None, name)
    codes = logged_codes(text)
    for index, (when, error) in enumerate(zip(compared, errors)):
        code = code_before(codes, when)
        say(f"{name} cycle {index:3d} at {when * 1e9:7.2f} ns: vctrl {np.interp(when, t, data['v(vctrl)']):.4f} V, "
            f"code {code if code is not None else '-':>3}, phase error {error * 1e12:+7.2f} ps")
    last = errors[cycles - 2 * PHASES:cycles]
    say(f"{name}: {len(nodes)} nodes handed over at {', '.join(f'{when * 1e9:.2f}' for when in times)} ns "
        f"(div edges {indices[0]}..{indices[-1]}); the ten cycles before read {np.mean(last) * 1e12:+.2f} ps on "
        f"average, {np.min(last) * 1e12:+.2f} to {np.max(last) * 1e12:+.2f} ps; {t[-1] * 1e9:.1f} ns simulated in "
        f"{bench.cpu[name]:.0f} s of CPU")
    return {"states": states, "ic": ic, "preset": preset, "ref_delay": ref_delay, "enable": enable,
            "chosen": chosen, "vlock": vlock}


def hand_over(bench, common, frac, gain, dtc, vlock, handover):
    """The hold run, its states handed to the top deck through the future handover; a failure is handed too."""
    try:
        hold = hold_run(bench, common, frac, gain, dtc, vlock)
    except BaseException as error:
        handover.set_exception(MeasureError(f"no hand-over state: {error}"))
        raise
    handover.set_result(hold)
    return hold
