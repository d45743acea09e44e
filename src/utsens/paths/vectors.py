import random
from collections import deque
from dataclasses import dataclass

from .design import SUPPLY_PINS, PathError

EDGES = ("rise", "fall")
FOLLOW = {(0,): 0, (1,): 1}
UNKNOWN = "X"             # the output of a cell that reads a floating or unknown net


@dataclass(frozen=True)
class Vector:
    input: str
    edge: str               # of the input, rise or fall
    side: tuple             # (input, value) of every other primary input in port order
    outputs: tuple          # (output, edge) of every output that toggles, in port order


@dataclass(frozen=True)
class Step:
    label: str              # instance _27_ or assign y[0]
    reads: tuple            # nets in the cell's input order
    writes: tuple           # (net, truth table)


# SCHEDULE

def steps_of(design, logics):
    steps = []
    for instance in design.instances:
        label = f"instance {instance.name}"
        logic = logics.get(instance.cell)
        if logic is None:
            raise PathError(f"{label}: no logic for cell {instance.cell}")
        connected = {}
        for pin, net in instance.pins:
            if pin in SUPPLY_PINS:
                continue
            if pin not in logic.inputs and pin not in logic.outputs:
                raise PathError(f"{label}: cell {instance.cell} has no pin {pin}")
            connected[pin] = net
        for pin in logic.inputs:
            if pin not in connected:
                raise PathError(f"{label}: input {pin} of {instance.cell} is not connected")
        reads = tuple(connected[pin] for pin in logic.inputs)
        writes = tuple((connected[pin], logic.truth[pin]) for pin in logic.outputs if pin in connected)
        steps.append(Step(label, reads, writes))

    for net, driver in design.aliases.items():
        if driver in ("0", "1"):
            steps.append(Step(f"assign {net}", (), ((net, {(): int(driver)}),)))
        else:
            steps.append(Step(f"assign {net}", (driver,), ((net, FOLLOW),)))
    return steps


def schedule(design, logics):
    """Steps in topological order, after every connection has been checked."""
    steps = steps_of(design, logics)

    # drivers
    drivers = {net: None for net in design.inputs}
    for index, step in enumerate(steps):
        for net, _ in step.writes:
            if net in drivers:
                first = "primary input" if drivers[net] is None else steps[drivers[net]].label
                raise PathError(f"net {net} is driven by both {first} and {step.label}")
            drivers[net] = index
    for step in steps:
        for net in step.reads:
            if net not in drivers:
                raise PathError(f"net {net} read by {step.label} has no driver")
    for net in design.outputs:
        if net not in drivers:
            raise PathError(f"output {net} has no driver")

    # topological order
    waiting = [sum(drivers[net] is not None for net in step.reads) for step in steps]
    readers = {}
    for index, step in enumerate(steps):
        for net in step.reads:
            readers.setdefault(net, []).append(index)
    ready = deque(index for index, count in enumerate(waiting) if count == 0)
    order = []
    while ready:
        index = ready.popleft()
        order.append(steps[index])
        for net, _ in steps[index].writes:
            for reader in readers.get(net, ()):
                waiting[reader] -= 1
                if waiting[reader] == 0:
                    ready.append(reader)

    if len(order) < len(steps):
        raise PathError(f"combinational loop through {', '.join(loop(steps, drivers, waiting))}")
    return order


def loop(steps, drivers, waiting):
    # Every stuck step reads a net from another stuck step, so walking back must repeat.
    index = next(index for index, count in enumerate(waiting) if count > 0)
    seen = []
    while index not in seen:
        seen.append(index)
        index = next(drivers[net] for net in steps[index].reads
                     if drivers[net] is not None and waiting[drivers[net]] > 0)
    return [steps[index].label for index in seen[seen.index(index):]]


def run(order, values):
    """Every net's value: 0 or 1, Z where a three-state output floats, and X past a cell that
    reads a Z or an X."""
    nets = dict(values)
    for step in order:
        key = tuple(nets[net] for net in step.reads)
        known = all(value in (0, 1) for value in key)
        for net, table in step.writes:
            nets[net] = table[key] if known else UNKNOWN
    return nets


def undriven(nets) -> list:
    """The nets that are neither 0 nor 1."""
    return sorted(net for net, value in nets.items() if value not in (0, 1))


# EVALUATION

def evaluate(design, logics, values) -> dict:
    order = schedule(design, logics)
    missing = [net for net in design.inputs if net not in values]
    if missing:
        raise PathError(f"no value for input {', '.join(missing)}")
    extra = [net for net in values if net not in design.inputs]
    if extra:
        raise PathError(f"{', '.join(extra)} is not a primary input of {design.name}")
    for net in design.inputs:
        if values[net] not in (0, 1):
            raise PathError(f"input {net} is {values[net]!r}, not 0 or 1")
    return run(order, {net: values[net] for net in design.inputs})


def toggling(design, logics) -> list:
    """Every input edge and side assignment that toggles at least one output and leaves every
    net driven on both sides of the edge. The first input in port order is the most significant
    bit of the side count."""
    order = schedule(design, logics)
    inputs = design.inputs
    width = len(inputs)

    # outputs of every full assignment, None where a net floats or is unknown
    levels = []
    for code in range(1 << width):
        values = {net: (code >> (width - 1 - position)) & 1 for position, net in enumerate(inputs)}
        nets = run(order, values)
        levels.append(None if undriven(nets) else tuple(nets[net] for net in design.outputs))

    vectors = []
    for position, net in enumerate(inputs):
        shift = width - 1 - position
        others = inputs[:position] + inputs[position + 1:]
        for edge in EDGES:
            for side in range(1 << (width - 1)):
                low = ((side >> shift) << (shift + 1)) | (side & ((1 << shift) - 1))
                before, after = levels[low], levels[low | (1 << shift)]
                if before is None or after is None:
                    continue
                if edge == "fall":
                    before, after = after, before
                changed = tuple((output, "rise" if new else "fall")
                                for output, old, new in zip(design.outputs, before, after) if old != new)
                if changed:
                    pairs = tuple((other, (side >> (width - 2 - index)) & 1) for index, other in enumerate(others))
                    vectors.append(Vector(net, edge, pairs, changed))
    return vectors


# OPENSTA

def sta_vector(identifier, vector, design, logics, order=None) -> tuple:
    """The vector as sta.job takes it: with every instance input pin's value after the edge and
    the pins whose value the edge leaves unchanged, which paths.tcl disables arcs from."""
    before, after = nets_of(design, logics, vector, order)
    pins, held = {}, []
    for instance in design.instances:
        inputs = logics[instance.cell].inputs
        for pin, net in instance.pins:
            if pin in inputs:
                name = f"{instance.name}/{pin}"
                pins[name] = after[net]
                if before[net] == after[net]:
                    held.append(name)
    return (str(identifier), vector.input, vector.edge, dict(vector.side), list(vector.outputs), pins, held)


def nets_of(design, logics, vector, order=None) -> tuple[dict, dict]:
    """Every net's value before and after the vector's edge."""
    order = order if order is not None else schedule(design, logics)
    values = dict(vector.side)
    values[vector.input] = 0 if vector.edge == "rise" else 1
    before = run(order, values)
    values[vector.input] = 1 - values[vector.input]
    return before, run(order, values)


# SAMPLING

def sample(vectors, count, seed) -> list:
    """A seeded draw of count vectors with every (input, edge) group given its share,
    returned in the order of the full list."""
    groups = {}
    for position, vector in enumerate(vectors):
        groups.setdefault((vector.input, vector.edge), []).append(position)
    if count < 1:
        raise PathError(f"sample count {count} is below 1")
    if count < len(groups):
        raise PathError(f"sample count {count} is below the {len(groups)} (input, edge) groups to cover")
    if len(vectors) <= count:
        return list(vectors)

    generator = random.Random(seed)
    chosen = []
    for members, quota in zip(groups.values(), shares([len(members) for members in groups.values()], count)):
        chosen.extend(generator.sample(members, quota))
    return [vectors[position] for position in sorted(chosen)]


def shares(sizes, count):
    """Even quotas, the remainder to the first groups. A group smaller than its quota is
    taken whole and what it leaves is shared again among the others."""
    quotas = [0] * len(sizes)
    open_groups = list(range(len(sizes)))
    left = count
    while open_groups:
        share, extra = divmod(left, len(open_groups))
        wanted = {group: share + (rank < extra) for rank, group in enumerate(open_groups)}
        whole = [group for group in open_groups if sizes[group] <= wanted[group]]
        if not whole:
            for group in open_groups:
                quotas[group] = wanted[group]
            break
        for group in whole:
            quotas[group] = sizes[group]
            left -= sizes[group]
        open_groups = [group for group in open_groups if group not in whole]
    return quotas
