"""What a three-state cell needs beyond its arcs: the capacitance of its enable pins, which
have no combinational arc, and of its three-state outputs with the driver off."""
from dataclasses import dataclass, field

from ..discovery.arcs import FLOATING
from ..spice.measure import RunError
from ..spice.pool import Job
from .capacitance import capacitance
from .timing import EDGES, RAMP_START, CharacterizationError, arc_stimulus, reference_point, run_stimuli

OFF_WINDOW = 1e-9   # seconds after the ramp over which a floating output's charge is taken
OFF_STEPS = 1000


# ENABLE PINS

def state_input_capacitances(pool, measurer, pins, results, slews, loads):
    """Charge over swing of each pin that has three-state arcs only, each input edge in the run
    of the arc whose edge it is (a disable holds the output at half the supply), at the state
    that is slowest on the arc's rise table, at the reference point of slews and loads."""
    slew, load = reference_point(slews, loads)
    stimuli = {}
    for pin in pins:
        for edge in EDGES:
            for result in results:
                arc = result.arc
                if arc.input != pin or arc.timing_type == "combinational":
                    continue
                vector = arc.vectors[result.slowest["rise"]]
                stimulus = arc_stimulus(arc, vector, vector.edge, slew, load)
                if stimulus.input_edge == edge:
                    stimuli[(pin, edge)] = stimulus
                    break
            else:
                raise CharacterizationError(f"{measurer.cell} input {pin} has no arc whose run gives it a "
                                            f"{edge} edge, so it has no {edge}_capacitance")
    measured = run_stimuli(pool, measurer, list(stimuli.values()), charge=True, phase="capacitance")
    return {key: capacitance(measured[stimulus]["charge"], stimulus, measurer.corner.vdd,
                             measurer.keys[(stimulus, True)])
            for key, stimulus in stimuli.items()}


# OUTPUTS WITH THE DRIVER OFF

@dataclass
class OffCapacitance:
    rise: float
    fall: float
    states: dict = field(default_factory=dict)   # (side state, edge) -> farads
    keys: dict = field(default_factory=dict)     # (side state, edge) -> deck hash


def drive_source(output):
    return f"v_drive_{output.lower()}"


def driven_circuit(circuit, output):
    """The cell's circuit with the output's load capacitor replaced by a ramp source."""
    load = f"c_{output.lower()} "
    lines = circuit.rstrip().split("\n")
    kept = [line for line in lines if not line.lower().startswith(load)]
    if len(kept) != len(lines) - 1 or kept[-1].strip().lower() != ".end":
        raise CharacterizationError(f"circuit has no single load line {load.strip()} before its .end")
    return "\n".join([*kept[:-1], f"{drive_source(output)} {output} 0 pwl(0 0 1 0)", kept[-1]]) + "\n"


def floating_states(logic, output):
    """Every input state in which the output floats, as (pin, level) pairs in port order."""
    states = [tuple(zip(logic.inputs, row)) for row, level in logic.truth[output].items() if level == FLOATING]
    if not states:
        raise CharacterizationError(f"{logic.cell} output {output} never floats")
    return states


def off_job(measurer, output, state, edge, slew):
    """A ramp source takes the floating output from one rail to the other; the charge it
    delivers over the ramp and OFF_WINDOW after it, over the swing, is the capacitance."""
    vdd = measurer.corner.vdd
    ramp = measurer.ramp(slew, edge)
    stop = RAMP_START + ramp + OFF_WINDOW
    step = stop / OFF_STEPS
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    levels = dict(state)
    commands = []
    for pin in measurer.inputs:
        if pin not in levels:
            raise CharacterizationError(f"input {pin} has no level in the state {state}")
        commands.append(f"alter @v_{pin.lower()}[pwl] = [ 0 {vdd * levels[pin]:g} 1 {vdd * levels[pin]:g} ]")
    for other in measurer.outputs:
        if other != output:
            commands.append(f"alter c_{other.lower()} = 1e-15")
    commands.append(f"alter @{drive_source(output)}[pwl] = [ 0 {start:g} {RAMP_START:.6g} {start:g} "
                    f"{RAMP_START + ramp:.6g} {end:g} ]")
    commands.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
    commands.append(f"meas tran charge integ i({drive_source(output)}) from={RAMP_START:.6g} to={stop:.6g}")
    return Job(driven_circuit(measurer.circuit, output), tuple(commands), ("charge",))


def off_value(charge, edge, vdd, key):
    # The source current is negative while it charges the output, so a rising ramp draws negative charge
    value = (-charge if edge == "rise" else charge) / vdd
    if not value > 0:
        raise RunError(f"charge {charge:g} C has the wrong sign for a {edge} ramp on a floating output", key)
    return value


def output_capacitances(pool, measurer, logic, output, slews):
    """rise and fall capacitance of a three-state output with the driver off: each the
    largest over the floating states, at the reference slew of slews."""
    slew = slews[len(slews) // 2]
    wanted = [(state, edge) for state in floating_states(logic, output) for edge in EDGES]
    outcomes = pool.run([off_job(measurer, output, state, edge, slew) for state, edge in wanted])
    measurer.runs += len(wanted)
    measurer.phases["output capacitance"] = measurer.phases.get("output capacitance", 0) + len(wanted)
    found = OffCapacitance(0.0, 0.0)
    for (state, edge), outcome in zip(wanted, outcomes):
        if outcome.values is None:
            raise RunError(f"{measurer.cell} {output} with the driver off at {state} {edge}: {outcome.error}",
                           outcome.key)
        found.states[(state, edge)] = off_value(outcome.values["charge"], edge, measurer.corner.vdd, outcome.key)
        found.keys[(state, edge)] = outcome.key
    found.rise = largest(found.states, "rise")
    found.fall = largest(found.states, "fall")
    return found


def largest(states, edge):
    values = [value for (_, which), value in states.items() if which == edge]
    if not values:
        raise CharacterizationError(f"no {edge} capacitance to take the largest of")
    return max(values)
