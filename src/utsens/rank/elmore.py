import math

import numpy

from .calibrate import Calibration, Polarity
from ..discovery.netlist import SUPPLIES
from ..discovery.switch import SwitchError, channel_nodes, components, conduction, evaluate
from ..errors import UtsensError

MODES = ("lecture", "switching")
GEOMETRY = (("ad", "ad"), ("as_", "as"), ("pd", "pd"), ("ps", "ps"))


class ElmoreError(UtsensError):
    pass


def check_geometry(subckt):
    for device in subckt.devices:
        missing = [name for attribute, name in GEOMETRY if getattr(device, attribute) is None]
        if missing:
            listed = missing[0] if len(missing) == 1 else ", ".join(missing[:-1]) + " or " + missing[-1]
            raise ElmoreError(f"{device.path}:{device.line}: {device.name} has no {listed}")


# DEVICE PARASITICS

def resistance(device, calibration: Calibration):
    return calibration.of(device.polarity).rsq * device.l / device.w / device.m


def junction(numbers: Polarity, area, perimeter, multiplier):
    return (numbers.junction_area * area + numbers.junction_perimeter * perimeter) * multiplier


def node_capacitances(subckt, calibration: Calibration, loads):
    check_geometry(subckt)
    capacitance = {}
    for device in subckt.devices:
        numbers = calibration.of(device.polarity)
        parts = (
            (device.gate, numbers.gate * device.w * device.l * device.m),
            (device.drain, junction(numbers, device.ad, device.pd, device.m)),
            (device.source, junction(numbers, device.as_, device.ps, device.m)),
        )
        for net, farads in parts:
            if net not in SUPPLIES:
                capacitance[net] = capacitance.get(net, 0.0) + farads
    # An extracted capacitor loads each of its nodes whole, as if grounded
    for item in subckt.capacitors:
        for net in (item.first, item.second):
            if net not in SUPPLIES:
                capacitance[net] = capacitance.get(net, 0.0) + item.farads

    for net, farads in loads.items():
        if net not in capacitance:
            raise ElmoreError(f"{subckt.name}: load on {net}, which is not a signal net of the cell")
        capacitance[net] += farads
    return capacitance


# STAGE TIME CONSTANT

def driving_group(subckt, node):
    for group in components(subckt):
        if any(node in channel_nodes(device) for device in group):
            return group
    raise ElmoreError(f"{subckt.name}: {node} is not on the channel of any device")


def connected(devices, root):
    adjacent = {}
    for device in devices:
        adjacent.setdefault(device.drain, set()).add(device.source)
        adjacent.setdefault(device.source, set()).add(device.drain)

    seen = set()
    pending = [root]
    while pending:
        current = pending.pop()
        for other in adjacent.get(current, ()):
            if other not in SUPPLIES and other not in seen:
                seen.add(other)
                pending.append(other)
    return seen


def check_mode(mode):
    if mode not in MODES:
        raise ElmoreError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")


def stage_tau(subckt, calibration: Calibration, before, after, node, mode, loads):
    check_geometry(subckt)
    check_mode(mode)
    group = driving_group(subckt, node)
    if before[node] == after[node]:
        raise ElmoreError(f"{subckt.name}: {node} stays at {after[node]}")
    if after[node] not in (0, 1):
        raise ElmoreError(f"{subckt.name}: {node} goes from {before[node]} to {after[node]}")

    if after[node] == 1:
        root, opposite, polarity = "VDD", "VSS", "pmos"
    else:
        root, opposite, polarity = "VSS", "VDD", "nmos"

    # Devices to the other rail are left out. A path through one would have left
    # the node at X, so they can only hang on branches that share no resistance with it.
    on = [device for device in group if conduction(device, after) is True
          and opposite not in (device.drain, device.source)]
    conducting = [device for device in on if device.polarity == polarity]
    network = on if mode == "switching" else conducting

    nodes = sorted(connected(network, root))
    if node not in nodes:
        raise ElmoreError(f"{subckt.name}: {node} has no path to {root} after the change")

    # Nodes of the opposing network count only when they switch too.
    capacitance = node_capacitances(subckt, calibration, loads)
    counted = connected(conducting, root)
    index = {name: position for position, name in enumerate(nodes)}
    charge = numpy.array([
        capacitance[name] if name in counted or before[name] != after[name] else 0.0
        for name in nodes
    ])

    conductance = numpy.zeros((len(nodes), len(nodes)))
    for device in network:
        ends = [index[end] for end in (device.drain, device.source) if end in index]
        if device.drain == device.source or not ends:
            continue
        siemens = 1.0 / resistance(device, calibration)
        for end in ends:
            conductance[end, end] += siemens
        if len(ends) == 2:
            conductance[ends[0], ends[1]] -= siemens
            conductance[ends[1], ends[0]] -= siemens
    return float(numpy.linalg.solve(conductance, charge)[index[node]])


# ARC ESTIMATE

def stage_outputs(subckt, group):
    gates = {device.gate for device in subckt.devices}
    nets = dict.fromkeys(node for device in group for node in channel_nodes(device))
    return [net for net in nets if net in gates or net in subckt.ports]


def arc_estimate(subckt, calibration: Calibration, before_inputs, after_inputs, output, mode, loads):
    check_geometry(subckt)
    check_mode(mode)
    try:
        before = evaluate(subckt, before_inputs)
        after = evaluate(subckt, after_inputs)
    except SwitchError as error:
        raise ElmoreError(str(error)) from None

    arrival = {net: 0.0 for net in subckt.inputs if before[net] != after[net]}

    # Stages whose outputs make a full swing
    pending = []
    for group in components(subckt):
        swinging = [net for net in stage_outputs(subckt, group)
                    if before[net] != after[net] and after[net] in (0, 1)]
        if swinging:
            pending.append((group, swinging))

    # A stage is timed once every switching gate net it sees is timed. Inside a
    # loop that never happens, so the loop is entered at the first stage with a
    # timed cause and the feedback it will itself set off is left out.
    while pending:
        causes = [
            {device.gate for device in group if before[device.gate] != after[device.gate]}
            for group, _ in pending
        ]
        ready = [position for position, nets in enumerate(causes) if nets <= arrival.keys()]
        if not ready:
            ready = [position for position, nets in enumerate(causes) if nets & arrival.keys()]
        if not ready:
            raise ElmoreError(f"{subckt.name}: {pending[0][1][0]} switches with no switching input behind it")
        position = ready[0]
        group, swinging = pending.pop(position)
        start = max(arrival[net] for net in causes[position] if net in arrival)
        for net in swinging:
            tau = stage_tau(subckt, calibration, before, after, net, mode, loads)
            arrival[net] = start + math.log(2) * tau

    if output not in arrival or output in subckt.inputs:
        raise ElmoreError(
            f"{subckt.name}: {output} does not switch ({before.get(output)} to {after.get(output)}) "
            f"from {before_inputs} to {after_inputs}"
        )
    return arrival[output]
