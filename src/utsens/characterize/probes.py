import csv
from pathlib import Path

from .refinement import excess

PROBE_FIELDS = ("cell", "arc", "sense", "vector", "edge", "table", "error_ps", "ngspice_ps",
                "slew_ps", "load_ff", "share", "state")


def probe_rows(cell_result, bound):
    """The worst remaining probe of each arc, edge and table, as rows of the probe file."""
    rows = []
    for arc_result in cell_result.arcs:
        arc = arc_result.arc
        for (edge, table), (error, simulated, slew, load) in sorted(arc_result.probe_error.items()):
            vector = arc.vectors[arc_result.slowest[edge]]
            rows.append({
                "cell": cell_result.cell, "arc": arc_name(arc), "sense": arc.sense,
                "vector": vector.when, "edge": edge, "table": table,
                "error_ps": f"{error * 1e12:.4f}", "ngspice_ps": f"{simulated * 1e12:.4f}",
                "slew_ps": f"{slew * 1e12:.4f}", "load_ff": f"{load * 1e15:.4f}",
                "share": f"{excess(error, simulated, bound):.4f}",
                "state": "miss" if arc_result.miss else "kept"})
    return rows


def arc_name(arc):
    """A-Y, or A-Z~three_state_enable for a three-state arc, as the error report reads it."""
    name = f"{arc.input}-{arc.output}"
    return name if arc.timing_type == "combinational" else f"{name}~{arc.timing_type}"


def write_probes(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, PROBE_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
