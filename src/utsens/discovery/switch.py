from collections import deque

from ..errors import UtsensError
from .netlist import SUPPLIES

PASS_LIMIT = 4  # passes over a loop of CCCs before it counts as unsettled
LEVELS = (0, 1, "X", "Z")


class SwitchError(UtsensError):
    pass


def rails(subckt):
    missing = [name for name in SUPPLIES if name not in subckt.ports]
    if missing:
        raise SwitchError(f"{subckt.path}:{subckt.line}: {subckt.name} has no {' or '.join(missing)} port")
    return {"VDD": 1, "VSS": 0}


def channel_nodes(device):
    return [node for node in (device.drain, device.source) if node not in SUPPLIES]


# CHANNEL-CONNECTED COMPONENTS

def grouped(subckt):
    parent = {}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # A device with both channel ends on the rails (a decap) drives no node and is left out.
    members = []
    for device in subckt.devices:
        nodes = channel_nodes(device)
        if not nodes:
            continue
        for node in nodes:
            parent.setdefault(node, node)
        if len(nodes) == 2:
            parent[root(nodes[0])] = root(nodes[1])
        members.append((device, nodes[0]))

    groups = {}
    for device, node in members:
        groups.setdefault(root(node), []).append(device)
    return list(groups.values())


def strongly_connected(count, edges):
    """Tarjan's algorithm, iterative to stay clear of the recursion limit."""
    index = {}
    low = {}
    stack = []
    on_stack = set()
    found = []
    counter = 0

    for start in range(count):
        if start in index:
            continue
        work = [(start, iter(sorted(edges[start])))]
        index[start] = low[start] = counter
        counter += 1
        stack.append(start)
        on_stack.add(start)
        while work:
            node, successors = work[-1]
            advanced = False
            for successor in successors:
                if successor not in index:
                    index[successor] = low[successor] = counter
                    counter += 1
                    stack.append(successor)
                    on_stack.add(successor)
                    work.append((successor, iter(sorted(edges[successor]))))
                    advanced = True
                    break
                if successor in on_stack:
                    low[node] = min(low[node], index[successor])
            if advanced:
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[node])
            if low[node] == index[node]:
                component = []
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    component.append(member)
                    if member == node:
                        break
                found.append(sorted(component))
    return found


def gate_edges(groups):
    """The component that owns each channel node, and for each component the components whose
    gates its channel nodes drive."""
    owner = {node: number for number, group in enumerate(groups) for device in group
             for node in channel_nodes(device)}
    edges = [set() for _ in groups]
    for number, group in enumerate(groups):
        for device in group:
            if device.gate in owner:
                edges[owner[device.gate]].add(number)
    return owner, edges


def schedule(subckt):
    """CCCs in gate-dependency order as (block, looped) pairs, a block being one CCC or one loop of them."""
    groups = grouped(subckt)
    _, edges = gate_edges(groups)
    blocks = []
    for component in ordered(strongly_connected(len(groups), edges), edges):
        looped = len(component) > 1 or component[0] in edges[component[0]]
        blocks.append(([groups[number] for number in component], looped))
    return blocks


def ordered(components, edges):
    # Kahn over the condensed graph, taking the earliest netlist position first so the order is stable.
    where = {number: position for position, component in enumerate(components) for number in component}
    incoming = [0] * len(components)
    successors = [set() for _ in components]
    for position, component in enumerate(components):
        for number in component:
            for target in edges[number]:
                other = where[target]
                if other != position and other not in successors[position]:
                    successors[position].add(other)
                    incoming[other] += 1

    ready = sorted(position for position in range(len(components)) if incoming[position] == 0)
    result = []
    while ready:
        position = min(ready, key=lambda item: min(components[item]))
        ready.remove(position)
        result.append(components[position])
        for other in successors[position]:
            incoming[other] -= 1
            if incoming[other] == 0:
                ready.append(other)
    return result


def components(subckt):
    return [group for block, _ in schedule(subckt) for group in block]


# PATH SEARCH

def conduction(device, values):
    gate = values.get(device.gate, "Z")
    if gate not in (0, 1):
        return None
    return gate == 1 if device.polarity == "nmos" else gate == 0


def reached(group, rail, values, certain):
    adjacent = {}
    for device in group:
        state = conduction(device, values)
        if state is False or (certain and state is None):
            continue
        adjacent.setdefault(device.drain, []).append(device.source)
        adjacent.setdefault(device.source, []).append(device.drain)

    seen = set()
    queue = deque(node for node in adjacent.get(rail, []) if node not in SUPPLIES)
    while queue:
        node = queue.popleft()
        if node in seen:
            continue
        seen.add(node)
        queue.extend(item for item in adjacent.get(node, []) if item not in SUPPLIES and item not in seen)
    return seen


def solve(group, values, history):
    high = reached(group, "VDD", values, True)
    low = reached(group, "VSS", values, True)
    maybe_high = reached(group, "VDD", values, False)
    maybe_low = reached(group, "VSS", values, False)

    result = {}
    for device in group:
        for node in channel_nodes(device):
            if node in result:
                continue
            if node in high and node not in maybe_low:
                result[node] = 1
            elif node in low and node not in maybe_high:
                result[node] = 0
            elif node not in maybe_high and node not in maybe_low:
                result[node] = history.get(node, "Z") if history else "Z"
            else:
                result[node] = "X"
    return result


# EVALUATION

def evaluate(subckt, inputs, history=None):
    values = dict(rails(subckt))
    if set(inputs) != set(subckt.inputs):
        missing = sorted(set(subckt.inputs) - set(inputs))
        extra = sorted(set(inputs) - set(subckt.inputs))
        raise SwitchError(f"{subckt.name}: inputs missing {missing} and not inputs {extra}")
    for name, level in inputs.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise SwitchError(f"{subckt.name}: input {name} is {level!r}, expected 0 or 1")
        values[name] = level
    if history is not None:
        for name, level in history.items():
            if level not in LEVELS:
                raise SwitchError(f"{subckt.name}: history of {name} is {level!r}")

    for block, looped in schedule(subckt):
        if not looped:
            values.update(solve(block[0], values, history))
            continue

        # A loop starts from its history, or from X, and is updated in place pass by pass.
        nodes = [node for group in block for device in group for node in channel_nodes(device)]
        for node in nodes:
            values[node] = history.get(node, "X") if history else "X"
        for _ in range(PASS_LIMIT):
            before = {node: values[node] for node in nodes}
            for group in block:
                values.update(solve(group, values, history))
            if all(values[node] == before[node] for node in nodes):
                break
        else:
            states = ", ".join(f"{node}={values[node]}" for node in dict.fromkeys(nodes))
            raise SwitchError(
                f"{subckt.path}:{subckt.line}: {subckt.name} does not settle in {PASS_LIMIT} passes "
                f"for {inputs} (last {states})"
            )

    # Gate-only nets that are not inputs are driven by nothing.
    for device in subckt.devices:
        for node in (device.drain, device.gate, device.source):
            if node not in values:
                values[node] = history.get(node, "Z") if history else "Z"
    return values


# STRUCTURE

STAGE_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


def deepest_stack(group, node):
    """The most devices in series from node to either rail, parallel devices counted once."""
    neighbours = {}
    for device in group:
        if device.drain == device.source:
            continue
        neighbours.setdefault(device.drain, set()).add(device.source)
        neighbours.setdefault(device.source, set()).add(device.drain)

    def longest(current, visited):
        best = None
        for other in neighbours.get(current, ()):
            if other in SUPPLIES:
                best = max(best or 0, 1)
            elif other not in visited:
                below = longest(other, visited | {other})
                if below is not None:
                    best = max(best or 0, below + 1)
        return best

    depth = longest(node, {node})
    if depth is None:
        raise SwitchError(f"{node} reaches no rail through a channel")
    return depth


def arc_stages(subckt, input_pin, output_pin):
    """The most channel-connected components on a path from input_pin to output_pin. A path enters
    a component at a device gate and leaves it at one of its channel nodes, and counts no component
    twice, so a path into a loop ends where it would come round again."""
    groups = grouped(subckt)
    owner, following = gate_edges(groups)
    if output_pin not in owner:
        raise SwitchError(f"{subckt.name}: no channel-connected component drives {output_pin}")
    target = owner[output_pin]

    def most(number, visited):
        if number == target:
            return 1
        below = [most(other, visited | {other}) for other in sorted(following[number]) if other not in visited]
        below = [count for count in below if count]
        return 1 + max(below) if below else 0

    starts = sorted({number for number, group in enumerate(groups) for device in group if device.gate == input_pin})
    counts = [count for count in (most(number, {number}) for number in starts) if count]
    if not counts:
        raise SwitchError(f"{subckt.name}: no path of stages leads from {input_pin} to {output_pin}")
    return max(counts)


def arc_structure(subckt, input_pin, output_pin):
    """An arc's class by the stages it passes through and, for one stage, the deepest stack
    at its output."""
    count = arc_stages(subckt, input_pin, output_pin)
    if count > 1:
        return f"{STAGE_WORDS.get(count, str(count))} stages"
    groups = grouped(subckt)
    owner, _ = gate_edges(groups)
    group = groups[owner[output_pin]]
    try:
        depth = deepest_stack(group, output_pin)
    except SwitchError as error:
        raise SwitchError(f"{subckt.path}:{subckt.line}: {subckt.name}: {error}") from None
    return "one stage" if depth == 1 else f"one stage, {depth}-stack"
