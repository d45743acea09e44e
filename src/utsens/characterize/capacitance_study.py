import statistics
from dataclasses import dataclass

from .. import kit
from . import pick
from .capacitance import capacitance, threshold_capacitance
from .library import prepare
from .runs import open_pool
from .timing import EDGES, Measurer, Stimulus, arc_stimulus, input_edge, reference_point, render_circuit, run_stimuli

DEFINITIONS = ("end", "threshold")
DEFINITION_TEXT = {
    "end": "the charge the pin draws to the end of the run, over the swing (signoff's charge over swing)",
    "threshold": "the charge the pin draws until it crosses its delay threshold, over the threshold voltage",
}


@dataclass(frozen=True)
class PinPoint:
    """Both definitions of one pin and edge at one side vector and slew, from one run."""
    cell: str
    pin: str
    edge: str               # of the pin
    vector: str             # slowest or fastest
    when: str
    slew: float             # s
    load: float             # F, on the arc's output
    end: float              # F
    threshold: float        # F

    @property
    def ratio(self):
        return self.threshold / self.end


def pin_arcs(logic):
    """Each input pin's first combinational arc, whose vectors the study ranks."""
    arcs = {}
    for arc in logic.arcs:
        if arc.timing_type == "combinational" and arc.input not in arcs:
            arcs[arc.input] = arc
    return arcs


def study_cells(cells, corner_name, jobs, cache, run_dir):
    """Both definitions for every input pin and edge of the cells, at the slowest and fastest side
    vector of the pin's first arc (by its rise delay at the kit grid's middle point) and at the
    smallest, middle and largest slew of the kit's index, at its middle load. Returns the points
    and the runs."""
    corner = kit.CORNERS[corner_name]
    library, prepared, _ = prepare(cells, corner, None)
    points = []
    runs = 0
    with open_pool(jobs, cache, run_dir, progress="capacitance study runs") as pool:
        for entry in prepared:
            measurer = Measurer(entry.cell, library.header, corner, render_circuit(entry.cell, entry.subckt, corner),
                                entry.subckt)
            slews, loads = entry.kit_cell.indices(entry.logic.outputs[0], "rise")
            middle_slew, load = reference_point(slews, loads)
            for pin, arc in pin_arcs(entry.logic).items():
                ranked = {index: arc_stimulus(arc, vector, "rise", middle_slew, load)
                          for index, vector in enumerate(arc.vectors)}
                delays = run_stimuli(pool, measurer, list(ranked.values()), phase="study")
                measured = {index: delays[stimulus]["delay"] for index, stimulus in ranked.items()}
                chosen = {"slowest": pick.slowest(measured), "fastest": pick.fastest(measured)}
                stimuli = {}
                for role, index in chosen.items():
                    vector = arc.vectors[index]
                    for slew in (slews[0], middle_slew, slews[-1]):
                        for edge in EDGES:
                            stimuli[(role, slew, edge)] = Stimulus(pin, edge, vector.side, arc.output,
                                                                   input_edge(vector, edge), slew, load)
                charged = run_stimuli(pool, measurer, list(stimuli.values()), charge=True, phase="study")
                for (role, slew, edge), stimulus in stimuli.items():
                    key = measurer.keys[(stimulus, True)]
                    values = charged[stimulus]
                    points.append(PinPoint(entry.cell, pin, edge, role, arc.vectors[chosen[role]].when, slew, load,
                                           capacitance(values["charge"], stimulus, corner.vdd, key),
                                           threshold_capacitance(values, stimulus, measurer, key)))
            runs += measurer.runs
    return points, runs


def pin_spreads(points):
    """For each cell, pin and edge: the least and greatest of each definition and of their ratio
    over the vectors and slews studied."""
    groups = {}
    for point in points:
        groups.setdefault((point.cell, point.pin, point.edge), []).append(point)
    spreads = {}
    for key, members in groups.items():
        spreads[key] = {name: (min(getattr(p, name) for p in members), max(getattr(p, name) for p in members))
                        for name in ("end", "threshold", "ratio")}
        spreads[key]["median ratio"] = statistics.median(p.ratio for p in members)
    return spreads
