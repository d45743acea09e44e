"""The storage of a sequential cell, derived from sequences of input vectors only.

The switch-level evaluator keeps every loop node's value from one vector to the next, so a
cell is walked from state to state by changing one input at a time. From the states reached
this way come the storage group (ff or latch), its clock or enable, its next state or data,
its asynchronous clear and preset, each output's function of IQ and IQN, and the arcs."""
import itertools
from dataclasses import dataclass, field, replace

from ..errors import UtsensError
from .arcs import FLOATING, Arc, arc_sense, state_vector
from .sop import minimal_sop
from .switch import channel_nodes, evaluate, schedule

PULSE = "min_pulse_width"
STATE_LIMIT = 512      # reachable states before a cell counts as too large to walk
KNOWN = (0, 1)


class StorageError(UtsensError):
    pass


@dataclass(frozen=True)
class State:
    """A settled state: the input vector it settled under and every node's level."""
    vector: tuple[tuple[str, int], ...]
    nodes: tuple[tuple[str, int], ...]

    def inputs(self):
        return dict(self.vector)


@dataclass
class Storage:
    kind: str                       # "ff" or "latch"
    clock: str                      # clocked_on or enable, as a Liberty expression
    data: str                       # next_state or data_in
    clear: str | None
    preset: str | None
    clear_preset_var1: str | None   # IQ while clear and preset both act, "L" or "H"
    clear_preset_var2: str | None   # IQN then
    functions: dict[str, str]       # output -> "IQ" or "IQN"
    loop_nodes: tuple[str, ...]     # the nodes a deck sets with .ic
    clock_pin: str
    clock_level: int                # the clock level that opens a latch, or the level an ff's edge rises to
    async_pins: dict = field(default_factory=dict)   # pin -> (active level, IQ it forces)
    states: list = field(default_factory=list)


# SEQUENCES

def loop_nodes(subckt):
    nodes = []
    for block, looped in schedule(subckt):
        if looped:
            nodes += [node for group in block for device in group for node in channel_nodes(device)]
    return tuple(sorted(set(nodes)))


def run_sequence(subckt, vectors, start=None):
    """The node levels after each vector of the sequence, each step starting from the last.
    A vector is a {input: level} map; start is the levels before the first, or None for none known."""
    levels = start
    found = []
    for number, vector in enumerate(vectors):
        if not isinstance(vector, dict) or set(vector) != set(subckt.inputs) or \
                any(level not in KNOWN or isinstance(level, bool) for level in vector.values()):
            raise StorageError(f"{subckt.name}: step {number + 1} of the sequence is {vector!r}, not a level "
                               f"0 or 1 for each of {', '.join(subckt.inputs)}")
        levels = evaluate(subckt, vector, levels)
        found.append(levels)
    return found


def internal(subckt, levels):
    inputs = set(subckt.inputs) | {"VDD", "VSS"}
    return tuple(sorted((node, level) for node, level in levels.items() if node not in inputs))


def known(subckt, levels):
    return all(levels[node] in KNOWN for node in subckt.outputs)


def walk(subckt, held=None):
    """Every settled state with known outputs, reached from a vector that sets the outputs from
    an unknown start and then changing one input at a time, each with the vectors that reach it
    first. A change that leaves an output unknown (a loop node never set, as at power-up) leads
    to no state. held ({input: level}) keeps those inputs at their levels throughout."""
    nodes = loop_nodes(subckt)
    if not nodes:
        raise StorageError(f"{subckt.name} has no loop, so it stores nothing")
    held = held or {}
    inputs = list(subckt.inputs)
    seen, paths = {}, {}
    queue = []
    for row in itertools.product(KNOWN, repeat=len(inputs)):
        vector = dict(zip(inputs, row))
        if any(vector[pin] != level for pin, level in held.items()):
            continue
        levels = evaluate(subckt, vector)
        if known(subckt, levels):
            state = State(tuple(vector.items()), internal(subckt, levels))
            if state not in seen:
                seen[state] = levels
                paths[state] = (state.vector,)
                queue.append(state)
    if not queue:
        raise StorageError(f"{subckt.name}: no input vector sets its outputs from an unknown start")
    while queue:
        state = queue.pop(0)
        for pin in inputs:
            if pin in held:
                continue
            vector = dict(state.vector, **{pin: 1 - state.inputs()[pin]})
            levels = evaluate(subckt, vector, seen[state])
            if not known(subckt, levels):
                continue
            after = State(tuple(vector.items()), internal(subckt, levels))
            if after not in seen:
                if len(seen) >= STATE_LIMIT:
                    raise StorageError(f"{subckt.name} reaches more than {STATE_LIMIT} states")
                seen[after] = levels
                paths[after] = paths[state] + (after.vector,)
                queue.append(after)
    return seen, paths


def reachable(subckt):
    """Every settled state that walk reaches, with its node levels."""
    return walk(subckt)[0]


def alike(state, other):
    """Whether two states have the same inputs and the same level on every node that both know.
    A node left floating in one (never driven since the DC point, say) matches either level."""
    return state.vector == other.vector and all(
        name == other_name and (level == other_level or level not in KNOWN or other_level not in KNOWN)
        for (name, level), (other_name, other_level) in zip(state.nodes, other.nodes, strict=True))


def moved_history(subckt, states, paths, state, pin):
    """The input vectors that bring the cell into state with pin moved one vector before: the path
    to the first state reached from which a change of pin alone gives state, then that change, or
    None where no change of pin gives it. A change that gives state itself is taken before one that
    gives a state alike to it."""
    vector = state.inputs()
    found = []
    for before, levels in states.items():
        if dict(before.vector, **{pin: vector[pin]}) != vector or before.inputs()[pin] == vector[pin]:
            continue
        after = step(subckt, levels, vector)
        if known(subckt, after):
            reached = State(state.vector, internal(subckt, after))
            if reached == state:
                return paths[before] + (state.vector,)
            if alike(reached, state):
                found.append(paths[before] + (state.vector,))
    return found[0] if found else None


def still_history(held, state):
    """The path of the first state of held (a walk with the pin held at its level in state) alike
    to state, or None where none is."""
    held_states, held_paths = held
    return next((held_paths[other] for other in held_states if alike(other, state)), None)


def histories(subckt, states, paths, state, pin, held):
    """Every history that brings the cell into state through its inputs, each a tuple of input
    vectors: pin moved one vector before, and pin still since the DC point (from held, the walk
    with pin held at its level in state). Where neither reaches the state, the walk's own path
    stands alone."""
    found = [moved_history(subckt, states, paths, state, pin), still_history(held, state)]
    return tuple(dict.fromkeys(path for path in found if path is not None)) or (paths[state],)


def describe(vector):
    return " ".join(f"{name}={level}" for name, level in vector)


def step(subckt, levels, vector):
    return evaluate(subckt, vector, levels)


# STORAGE

def outputs_of(subckt, levels):
    return tuple(levels[output] for output in subckt.outputs)


def derive(subckt):
    """The cell's storage from its reachable states, or a StorageError that says what is missing."""
    states = reachable(subckt)
    inputs = list(subckt.inputs)
    outputs = list(subckt.outputs)

    # Asynchronous: one input at one level sets the outputs whatever the state and the other inputs
    async_pins = {}
    for pin in inputs:
        for level in KNOWN:
            forced = {outputs_of(subckt, levels) for state, levels in states.items() if state.inputs()[pin] == level}
            others = {outputs_of(subckt, levels) for state, levels in states.items()
                      if state.inputs()[pin] != level}
            if len(forced) == 1 and len(others) > 1:
                async_pins[pin] = (level, dict(zip(outputs, forced.pop())))
    quiet = {state: levels for state, levels in states.items()
             if all(state.inputs()[pin] != level for pin, (level, _) in async_pins.items())}
    if not quiet:
        raise StorageError(f"{subckt.name}: no state leaves every asynchronous input inactive")
    free = [pin for pin in inputs if pin not in async_pins]

    # A latch: one level of one input makes the outputs a function of the others, the other level holds
    for pin in free:
        for level in KNOWN:
            found = transparent(subckt, quiet, pin, level)
            if found is not None and holds(subckt, quiet, pin, 1 - level, free):
                return finish(subckt, states, "latch", pin, level, found, async_pins, free)

    # A flip-flop: changing any other input holds, and one edge of one input loads a function of the others
    for pin in free:
        if not holds(subckt, quiet, pin, None, free):
            continue
        for level in KNOWN:
            found = loaded(subckt, quiet, pin, level)
            if found is not None and not changes_on(subckt, quiet, pin, 1 - level):
                return finish(subckt, states, "ff", pin, level, found, async_pins, free)
    raise StorageError(f"{subckt.name}: no input is a clock or an enable by the states reached")


def transparent(subckt, quiet, pin, level):
    """The first output as a function of the other inputs while pin is at level, or None
    when some vector gives two outputs from two states."""
    table = {}
    for state, levels in quiet.items():
        vector = state.inputs()
        if vector[pin] != level:
            continue
        key = tuple(sorted(vector.items()))
        value = levels[subckt.outputs[0]]
        if table.setdefault(key, value) != value:
            return None
    values = set(table.values())
    return table if len(values) == 2 else None


def holds(subckt, quiet, pin, level, free):
    """Whether changing any free input but pin, with pin at level (or at either, for None),
    leaves the outputs as they were."""
    for state, levels in quiet.items():
        vector = state.inputs()
        if level is not None and vector[pin] != level:
            continue
        for other in free:
            if other == pin:
                continue
            after = step(subckt, levels, dict(vector, **{other: 1 - vector[other]}))
            if outputs_of(subckt, after) != outputs_of(subckt, levels):
                return False
    return True


def loaded(subckt, quiet, pin, level):
    """What the first output takes when pin changes to level, as a function of the other inputs,
    or None when it depends on the state."""
    table = {}
    for state, levels in quiet.items():
        vector = state.inputs()
        if vector[pin] == level:
            continue
        after = step(subckt, levels, dict(vector, **{pin: level}))
        key = tuple(sorted((name, value) for name, value in vector.items() if name != pin))
        value = after[subckt.outputs[0]]
        if table.setdefault(key, value) != value:
            return None
    return table if len(set(table.values())) == 2 else None


def changes_on(subckt, quiet, pin, level):
    for state, levels in quiet.items():
        vector = state.inputs()
        if vector[pin] == level:
            continue
        after = step(subckt, levels, dict(vector, **{pin: level}))
        if outputs_of(subckt, after) != outputs_of(subckt, levels):
            return True
    return False


def finish(subckt, states, kind, pin, level, table, async_pins, free):
    data_inputs = [name for name in free if name != pin]
    rows = {}
    for key, value in table.items():
        vector = dict(key)
        row = tuple(vector[name] for name in data_inputs)
        if rows.setdefault(row, value) != value:
            raise StorageError(f"{subckt.name}: what {kind} {pin} takes depends on more than "
                               f"{', '.join(data_inputs)}")
    data = minimal_sop(data_inputs, rows)

    # IQ is what the first output takes; every output follows it or its complement
    functions = {}
    for output in subckt.outputs:
        same = other = True
        for state, levels in states.items():
            first, this = levels[subckt.outputs[0]], levels[output]
            same &= this == first
            other &= this == 1 - first
        if not (same or other):
            raise StorageError(f"{subckt.name}: output {output} is neither IQ nor IQN")
        functions[output] = "IQ" if same else "IQN"

    clear = preset = var1 = var2 = None
    terms = {"clear": [], "preset": []}
    for name, (active, forced) in async_pins.items():
        iq = forced[subckt.outputs[0]]
        terms["clear" if iq == 0 else "preset"].append(name if active else f"!{name}")
    if terms["clear"]:
        clear = " | ".join(terms["clear"])
    if terms["preset"]:
        preset = " | ".join(terms["preset"])
    if clear and preset:
        both = [levels for state, levels in states.items()
                if all(state.inputs()[name] == active for name, (active, _) in async_pins.items())]
        if not both:
            raise StorageError(f"{subckt.name}: no state has clear and preset at once")
        # IQN is read from an output that follows it, and is taken as IQ's complement in a cell with none
        inverse = next((output for output, function in functions.items() if function == "IQN"), None)
        found = {(levels[subckt.outputs[0]], 1 - levels[subckt.outputs[0]] if inverse is None else levels[inverse])
                 for levels in both}
        if len(found) != 1:
            raise StorageError(f"{subckt.name}: clear and preset together leave IQ and IQN at {sorted(found)}")
        var1, var2 = ("H" if level == 1 else "L" for level in found.pop())
    clock = pin if level == 1 else f"!{pin}"
    return Storage(kind, clock, data, clear, preset, var1, var2, functions, loop_nodes(subckt), pin, level,
                   {name: (active, forced[subckt.outputs[0]]) for name, (active, forced) in async_pins.items()},
                   list(states))


# ARCS

EDGE_NAMES = {1: "rise", 0: "fall"}


def quiet_states(storage, states):
    return {state: levels for state, levels in states.items()
            if all(state.inputs()[pin] != active for pin, (active, _) in storage.async_pins.items())}


def ic_state(storage, levels):
    """The loop nodes' known levels, which a deck sets at its DC point."""
    return tuple((node, levels[node]) for node in storage.loop_nodes if levels[node] in KNOWN)


def before_states(subckt, storage, states, pin, level, output):
    """For each state of the other inputs, the first settled state with pin at 1 - level from
    which changing pin to level moves the output, with the output's level after, preferring a
    state whose loop nodes are all known."""
    found = {}
    for state in states:
        levels = states[state]
        vector = state.inputs()
        if vector[pin] == level:
            continue
        after = step(subckt, levels, dict(vector, **{pin: level}))
        if after[output] not in KNOWN or after[output] == levels[output]:
            continue
        side = tuple((name, value) for name, value in state.vector if name != pin)
        complete = len(ic_state(storage, levels)) == len(storage.loop_nodes)
        if side not in found or (complete and not found[side][2]):
            found[side] = (levels, after[output], complete)
    return found


def edge_arcs(subckt, storage, states, pin, level, timing_type, sense_of):
    arcs = []
    for output in subckt.outputs:
        vectors = []
        for side, (levels, after, _) in before_states(subckt, storage, states, pin, level, output).items():
            edge = EDGE_NAMES[after]
            vector = state_vector(side, sense_of(edge), edge)
            vectors.append(replace(vector, pin_edge=EDGE_NAMES[level], state=ic_state(storage, levels)))
        if vectors:
            # binary counting order of the other inputs, as for combinational vectors
            vectors.sort(key=lambda vector: tuple(level for _, level in vector.side))
            kind = timing_type(vectors[0].edge) if callable(timing_type) else timing_type
            arcs.append(Arc(pin, output, arc_sense(vectors), tuple(vectors), kind))
    return arcs


def delay_arcs(subckt, storage):
    """The clock's (or enable's) edge arcs to every output, and each asynchronous input's
    clear and preset arcs: a state per vector of the other inputs that gives the output an edge."""
    quiet = quiet_states(storage, reachable(subckt))
    kind = "rising_edge" if storage.clock_level == 1 else "falling_edge"
    arcs = edge_arcs(subckt, storage, quiet, storage.clock_pin, storage.clock_level, kind,
                     lambda edge: "non_unate")
    for pin, (active, _) in storage.async_pins.items():
        # The output falls under a clear and rises under a preset, whatever its function
        for arc in edge_arcs(subckt, storage, quiet, pin, active,
                             lambda edge: "clear" if edge == "fall" else "preset",
                             lambda edge, active=active: "positive_unate" if EDGE_NAMES[active] == edge
                             else "negative_unate"):
            arcs.append(arc)
    return arcs


def transparent_table(subckt, storage, output):
    """The output over every input row while the latch is open and no asynchronous input acts,
    and FLOATING (no arc) elsewhere, for the combinational arcs through the open latch."""
    states = quiet_states(storage, reachable(subckt))
    table = {row: FLOATING for row in itertools.product(KNOWN, repeat=len(subckt.inputs))}
    for state, levels in states.items():
        vector = state.inputs()
        if vector[storage.clock_pin] == storage.clock_level:
            table[tuple(vector[name] for name in subckt.inputs)] = levels[output]
    return table


def constraint_arcs(subckt, storage):
    """(pin, related pin, timing_type) of every constraint the cell has."""
    return frozenset((case.pin, case.related, case.timing_type) for case in constraint_cases(subckt, storage))


# CONSTRAINTS

@dataclass(frozen=True)
class ConstraintCase:
    """One table of a constraint: the state before, two input events whose crossings are offset
    apart (the second's less the first's, so a longer offset is the safer one), and what the
    output must hold at the end. timed is the event whose edge the output follows, or None when
    the output must stay at its rail throughout."""
    pin: str
    related: str
    timing_type: str
    edge: str                                   # the constrained pin's edge that names the table
    inputs: tuple[tuple[str, int], ...]         # every input before the first event
    state: tuple[tuple[str, int], ...]          # the loop nodes, set at the DC point
    events: tuple[tuple[str, int], ...]         # (pin, level it goes to), in order
    output: str
    level: int
    timed: int | None
    history: tuple = ()                         # input vectors into the state, ending with inputs
    outputs: tuple[tuple[str, int], ...] = ()   # every output's level in the state
    histories: tuple = ()                       # every history the table must hold for, history first

    @property
    def key(self):
        return self.pin, self.related, self.timing_type


def _outputs_after(subckt, levels, vector, events, output):
    found = [levels[output]]
    for pin, level in events:
        vector = dict(vector, **{pin: level})
        levels = step(subckt, levels, vector)
        found.append(levels[output])
    return found


def _qualifying(subckt, storage, walked, pin, related, timing_type, edge, events, start, swapped):
    """Each state, in the order reached, from which the events give the output a known end that
    the constraint protects (swapping the two events, or leaving out a pulse, ends elsewhere),
    as (rank, case). A state whose loop nodes are all known and that gives an edge ranks first."""
    output = next(name for name, function in storage.functions.items() if function == "IQ")
    states, paths = walked
    held = None
    for state, levels in states.items():
        vector = state.inputs()
        if any(vector[name] != level for name, level in start.items()):
            continue
        path = _outputs_after(subckt, levels, vector, events, output)
        other = _outputs_after(subckt, levels, vector, swapped, output)
        if any(level not in KNOWN for level in path + other) or path[-1] == other[-1]:
            continue
        if path[-1] != path[0]:
            changed = [k for k in range(2) if path[k + 1] != path[k]]
            if len(changed) != 1:
                continue
            timed = changed[0]
        elif path[1] != path[0]:
            continue
        else:
            timed = None
        nodes = ic_state(storage, levels)
        rank = (len(nodes) == len(storage.loop_nodes), timed is not None)
        if timing_type == PULSE:
            found = (moved_history(subckt, states, paths, state, pin) or paths[state],)
        else:
            if held is None:
                held = walk(subckt, {pin: start[pin]})
            found = histories(subckt, states, paths, state, pin, held)
        yield rank, ConstraintCase(pin, related, timing_type, edge, state.vector, nodes, tuple(events),
                                   output, path[-1], timed, found[0],
                                   tuple((name, levels[name]) for name in subckt.outputs), found)


def _case(subckt, storage, walked, pin, related, timing_type, edge, events, start, swapped):
    """The first qualifying state of the best rank. With none a pulse width is None, and any
    other table is a StorageError."""
    best = None
    for rank, case in _qualifying(subckt, storage, walked, pin, related, timing_type, edge, events, start, swapped):
        if best is None or rank > best[0]:
            best = (rank, case)
    if best is not None:
        return best[1]
    if timing_type == PULSE:
        return None
    raise StorageError(f"{subckt.name}: no reachable state qualifies for the {timing_type} {edge}_constraint "
                       f"of {pin} on {related}")


def _quiet(storage, *free):
    return {name: 1 - active for name, (active, _) in storage.async_pins.items() if name not in free}


def pulse_start(storage, pin, level):
    """The inputs a pulse of pin to level starts from: no other asynchronous input acting."""
    return dict(_quiet(storage, pin), **{pin: 1 - level})


def through_histories(cases):
    """Whether cases are one state reached through several histories, where a pulse width's are
    several states."""
    return len(cases) > 1 and len({replace(case, history=()) for case in cases}) == 1


def protected_states(subckt, storage, case):
    """Every state whose value the case's table must protect, the case's own first. A pulse may
    store or force either value, so its width protects every qualifying state of the case's rank;
    a setup, hold, recovery or removal table protects the one state its events name, reached
    through each of its histories."""
    if case.timing_type != PULSE:
        return tuple(replace(case, history=history) for history in case.histories or (case.history,))
    level = 1 if case.edge == "rise" else 0
    found = [case]
    rank = (len(case.state) == len(storage.loop_nodes), case.timed is not None)
    for other_rank, other in _qualifying(subckt, storage, walk(subckt), case.pin, case.related,
                                         case.timing_type, case.edge, case.events,
                                         pulse_start(storage, case.pin, level), ()):
        if other_rank == rank and other not in found:
            found.append(other)
    return tuple(found)


def constraint_cases(subckt, storage):
    """Every constraint table the cell has, each found by walking its events at switch level:
    setup and hold of each data input and recovery and removal of each asynchronous input on
    the edge that stores (an ff's clock edge, a latch's closing edge), and the pulse widths of
    the clock and of each asynchronous input, each at the levels whose pulse changes the output."""
    walked = walk(subckt)
    clock = storage.clock_pin
    stores = storage.clock_level if storage.kind == "ff" else 1 - storage.clock_level
    word = "rising" if stores == 1 else "falling"
    data = [pin for pin in subckt.inputs if pin != clock and pin not in storage.async_pins]

    def quiet(*free):
        return _quiet(storage, *free)

    cases = []
    for pin in data:
        for level in KNOWN:
            edge = EDGE_NAMES[level]
            start = dict(quiet(), **{pin: 1 - level, clock: 1 - stores})
            before, after = (pin, level), (clock, stores)
            cases.append(_case(subckt, storage, walked, pin, clock, f"setup_{word}", edge,
                               (before, after), start, (after, before)))
            cases.append(_case(subckt, storage, walked, pin, clock, f"hold_{word}", edge,
                               (after, before), start, (before, after)))
    for pin, (active, _) in storage.async_pins.items():
        edge = EDGE_NAMES[1 - active]
        start = dict(quiet(pin), **{pin: active, clock: 1 - stores})
        release, store = (pin, 1 - active), (clock, stores)
        cases.append(_case(subckt, storage, walked, pin, clock, f"recovery_{word}", edge,
                           (release, store), start, (store, release)))
        cases.append(_case(subckt, storage, walked, pin, clock, f"removal_{word}", edge,
                           (store, release), start, (release, store)))
    for pin in (clock, *storage.async_pins):
        for level in KNOWN:
            # A pulse that leaves the output where it was is no constraint: the pulse has no effect
            start = pulse_start(storage, pin, level)
            cases.append(_case(subckt, storage, walked, pin, pin, PULSE, EDGE_NAMES[level],
                               ((pin, level), (pin, 1 - level)), start, ()))
    return tuple(case for case in cases if case is not None)
