from dataclasses import dataclass

import numpy as np

from .design import SUPPLY_PINS, PathError
from .simulate import crossings, last_crossing
from .wires import resolve

MOVE_SHARE = 0.1          # a side input that moves more than this share of the supply inside its
                          # stage's window makes the path class M
LEAVE_SHARE = 0.1         # a stage's window opens when its on-path input leaves this share of the swing
DELAY_SHARE = 0.5         # and closes at its output's crossing of this share
CLASSES = ("S", "M")


@dataclass(frozen=True)
class StageRun:
    """One stage of a path as the ngspice run shows it. The window runs from the on-path
    input leaving LEAVE_SHARE of the swing to the output's DELAY_SHARE crossing."""
    instance: str
    cell: str
    pin: str                # the on-path input
    output: str
    input_edge: str
    output_edge: str
    start: float            # s
    end: float              # s
    delay: float            # s, on-path input's DELAY_SHARE crossing to the output's
    side: tuple             # (pin, volts moved inside the window), every other input


@dataclass(frozen=True)
class PathRun:
    output: str
    edge: str
    delay: float            # s, the toggled input's DELAY_SHARE crossing to the output's
    stages: tuple           # StageRun from the input to the output
    kind: str               # S or M

    def movers(self, vdd):
        """(instance, pin, volts) of each side input that moved more than MOVE_SHARE of vdd."""
        return [(stage.instance, pin, moved) for stage in self.stages for pin, moved in stage.side
                if moved > MOVE_SHARE * vdd]


# WAVES

def movement(times, volts, start, end) -> float:
    """The range of the wave inside [start, end], with its values at both ends interpolated."""
    if not start <= end:
        raise PathError(f"window {start:g} to {end:g} s runs backwards")
    inside = volts[(times > start) & (times < end)]
    ends = np.interp([start, end], times, volts)
    values = np.concatenate([inside, ends])
    return float(values.max() - values.min())


def leaves(times, volts, edge, vdd, before):
    """The last time at or before before that the wave leaves LEAVE_SHARE of the swing from the
    rail its edge starts at, or None."""
    level = vdd * (LEAVE_SHARE if edge == "rise" else 1 - LEAVE_SHARE)
    found = [t for t, direction in crossings(times, volts, level) if direction == edge and t <= before]
    return found[-1] if found else None


def classify(stages, vdd) -> str:
    """M when a side input of some stage moves by more than MOVE_SHARE of the supply inside
    that stage's window, else S."""
    return "M" if any(moved > MOVE_SHARE * vdd for stage in stages for _, moved in stage.side) else "S"


# THE PATH IN NGSPICE

def walk(design, logics, before, after, node_of, waves, toggled, output, vdd) -> PathRun:
    """The path from the toggled input to output as the run shows it, walked back from the
    output: at each stage the on-path input is the input whose net toggles and crosses the
    delay threshold last, and every other input is a side input.

    before and after are the net values of the vector; node_of gives the SPICE node of a pin
    (instance/pin) or of a port."""
    drivers = {}
    for instance in design.instances:
        outputs = logics[instance.cell].outputs
        for pin, net in instance.pins:
            if pin in outputs:
                drivers[resolve(net, design.aliases)] = (instance, pin)

    def edge_of(net):
        old, new = before[net], after[net]
        if old == new:
            return None
        return "rise" if new else "fall"

    def wave(name):
        node = node_of(name)
        if node not in waves.volts:
            raise PathError(f"no saved wave for {name} (node {node})")
        return waves.volts[node]

    def crossing(name, edge, what):
        time = last_crossing(waves.times, wave(name), vdd * DELAY_SHARE, edge)
        if time is None:
            raise PathError(f"{what} {name} never crosses {DELAY_SHARE:g} of the supply {edge}")
        return time

    start_net = resolve(toggled, design.aliases)
    end_net = resolve(output, design.aliases)
    output_edge = edge_of(end_net)
    input_edge = edge_of(start_net)
    if output_edge is None or input_edge is None:
        raise PathError(f"{toggled} to {output}: the vector does not toggle both")
    arrival = crossing(output, output_edge, "output")
    departure = crossing(toggled, input_edge, "input")

    stages = []
    net = end_net
    while net != start_net:
        if net not in drivers:
            raise PathError(f"net {net} toggles but no instance drives it and it is not {toggled}")
        if len(stages) > len(design.instances):
            raise PathError(f"the walk back from {output} repeats an instance")
        instance, out_pin = drivers[net]
        cell = logics[instance.cell]
        out_name = f"{instance.name}/{out_pin}"
        out_edge = edge_of(net)
        end = crossing(out_name, out_edge, "stage output")

        inputs = [(pin, resolve(pin_net, design.aliases)) for pin, pin_net in instance.pins
                  if pin in cell.inputs and pin not in SUPPLY_PINS]
        moving = [(crossing(f"{instance.name}/{pin}", edge_of(pin_net), "stage input"), pin, pin_net)
                  for pin, pin_net in inputs if edge_of(pin_net) is not None]
        if not moving:
            raise PathError(f"{out_name} toggles but no input of {instance.name} does")
        # the latest input sets the output; a tie goes to the first in the cell's pin order
        latest = max(time for time, _, _ in moving)
        time, pin, pin_net = next(entry for entry in moving if entry[0] == latest)
        pin_name = f"{instance.name}/{pin}"
        pin_edge = edge_of(pin_net)
        start = leaves(waves.times, wave(pin_name), pin_edge, vdd, time)
        if start is None:
            raise PathError(f"{pin_name} never leaves {LEAVE_SHARE:g} of the swing before its crossing")
        low, high = min(start, end), max(start, end)
        side = tuple((other, movement(waves.times, wave(f"{instance.name}/{other}"), low, high))
                     for other, _ in inputs if other != pin)
        stages.append(StageRun(instance.name, instance.cell, pin, out_pin, pin_edge, out_edge, start, end,
                               end - time, side))
        net = pin_net
    stages.reverse()
    return PathRun(output, output_edge, arrival - departure, tuple(stages), classify(stages, vdd))
