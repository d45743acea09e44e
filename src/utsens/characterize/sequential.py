"""What a sequential cell needs beyond its arcs: the capacitance of each input, which not every
input edge has an arc to measure, and its storage group for the Liberty writer."""
from ..discovery import storage
from ..liberty.writer import Storage
from ..spice.measure import RunError
from ..spice.pool import Job
from .capacitance import capacitance
from .timing import EDGES, RAMP_START, CharacterizationError, Stimulus, reference_point, with_lines

CHARGE_WINDOW = 1e-9    # seconds after the ramp over which an input's charge is taken
CHARGE_STEPS = 1000


def storage_model(found):
    """The Liberty writer's storage group of a derived storage, or None for a cell without one."""
    if found is None:
        return None
    return Storage(found.kind, found.clock, found.data, found.clear, found.preset, found.clear_preset_var1,
                   found.clear_preset_var2)


def quiet_start(subckt, found, pin, level):
    """The first settled state, in the order the states were reached, with pin at level and no
    asynchronous input acting (or, for an asynchronous pin, none of the others), whose loop nodes
    are all known."""
    for state, levels in storage.reachable(subckt).items():
        vector = state.inputs()
        if vector[pin] != level:
            continue
        if any(vector[other] == active for other, (active, _) in found.async_pins.items() if other != pin):
            continue
        nodes = storage.ic_state(found, levels)
        if len(nodes) == len(found.loop_nodes):
            return state.vector, nodes
    raise CharacterizationError(f"{subckt.name}: no state with {pin}={level} has every loop node known")


def charge_job(measurer, pin, edge, vector, nodes, slew, load):
    """The pin's source ramps from the state while every other input holds; the charge it
    delivers over the ramp and CHARGE_WINDOW after it, over the swing, is the capacitance."""
    vdd = measurer.corner.vdd
    ramp = measurer.ramp(slew, edge)
    stop = RAMP_START + ramp + CHARGE_WINDOW
    step = stop / CHARGE_STEPS
    levels = dict(vector)
    commands = [f"alter c_{output.lower()} = {load:.6g}" for output in measurer.outputs]
    for name in measurer.inputs:
        start = vdd * levels[name]
        end = vdd * (1 - levels[name]) if name == pin else start
        commands.append(f"alter @v_{name.lower()}[pwl] = [ 0 {start:g} {RAMP_START:.6g} {start:g} "
                        f"{RAMP_START + ramp:.6g} {end:g} ]")
    commands.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
    commands.append(f"meas tran charge integ i(v_{pin.lower()}) from={RAMP_START:.6g} to={stop:.6g}")
    levels_text = " ".join(f"v(xdut.{node})={vdd * level:g}" for node, level in nodes)
    return Job(with_lines(measurer.circuit, [f".ic {levels_text}"]), tuple(commands), ("charge",))


def sequential_capacitances(pool, measurer, subckt, logic, slews, loads):
    """Charge over swing of each input edge, from the first settled state with the input at the
    other level, at the reference point of slews and loads: not every input edge of a
    sequential cell has an arc whose run gives it (D of a flip-flop has none)."""
    slew, load = reference_point(slews, loads)
    wanted = []
    for pin in logic.inputs:
        for edge in EDGES:
            vector, nodes = quiet_start(subckt, logic.storage, pin, 0 if edge == "rise" else 1)
            wanted.append((pin, edge, vector, nodes))
    outcomes = pool.run([charge_job(measurer, pin, edge, vector, nodes, slew, load)
                         for pin, edge, vector, nodes in wanted])
    measurer.runs += len(wanted)
    measurer.phases["capacitance"] = measurer.phases.get("capacitance", 0) + len(wanted)
    found = {}
    for (pin, edge, vector, _), outcome in zip(wanted, outcomes):
        if outcome.values is None:
            raise RunError(f"{measurer.cell} {pin} {edge} charge from {storage.describe(vector)}: {outcome.error}",
                           outcome.key)
        stimulus = Stimulus(pin, edge, (), logic.outputs[0], edge, slew, load)
        found[(pin, edge)] = capacitance(outcome.values["charge"], stimulus, measurer.corner.vdd, outcome.key)
    return found
