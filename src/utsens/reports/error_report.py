import math
from pathlib import Path

from .. import kit
from ..characterize.refinement import ARC_BOUND
from ..discovery import netlist
from ..errors import UsageError
from ..files import unwritable
from ..spice.cache import batch_version
from .errors import (QUANTITIES, Classifier, ReportError, constraint_table, draw, grouped, kit_table, probe_table,
                     read_constraint_reference, read_probes, read_reference, read_signoff, read_signoff_constraints,
                     sim_table)
from .provenance import commit


def write_error_report(signoff, probes, corner_name, output, command):
    """errors_CORNER.md and its two histograms in output, from signoff's report and
    reference table and from the probes of utsens liberty. The result is the files written."""
    output = Path(output)
    place = unwritable(output / f"errors_{corner_name}.md")
    if place:
        raise UsageError(place)
    corner = kit.CORNERS[corner_name]
    bound = ARC_BOUND
    signoff = Path(signoff)
    # One configuration may judge several corners, and each report takes its own
    verdict, figures, version, simulated = read_signoff(signoff / "report.json")
    simulated = [point for point in simulated if point.corner == corner_name]
    if not simulated:
        raise ReportError(f"{signoff / 'report.json'}: the arcs check holds no delay or slew item at {corner_name}")
    median = figures.get(f"kit_median_error_{corner_name}_plain_pct")
    if not isinstance(median, (int, float)):
        raise ReportError(f"{signoff / 'report.json'}: no figure kit_median_error_{corner_name}_plain_pct")
    kit_points = read_reference(signoff / "models" / f"reference.{corner_name}.csv")
    constraint_points = read_constraint_reference(signoff / "models" / f"reference.{corner_name}.csv")
    constraint_items = [item for item in read_signoff_constraints(signoff / "report.json") if item.corner == corner_name]
    probe_points = read_probes(probes)
    classify = Classifier(netlist.parse(kit.spice_netlist()))
    revision = commit()
    kit_library = kit.KitLibrary.read(kit.liberty_path(corner))
    ngspice = batch_version()

    def by_edge(point):
        return classify(point.cell, point.arc, point.edge, point.quantity)

    kit_classes = grouped(kit_points, lambda point: classify(point.cell, point.arc, *QUANTITIES[point.table]))
    sim_classes = grouped(simulated, by_edge)
    probe_classes = grouped(probe_points, by_edge)

    # PICTURES
    output.mkdir(parents=True, exist_ok=True)
    kit_picture = output / f"kit_error_{corner_name}.png"
    sim_picture = output / f"ngspice_error_{corner_name}.png"
    draw(kit_picture, kit_classes, lambda point: point.error_pct, "error against the kit (%)",
         f"Our tables against the kit's, {corner_name}")
    widest = max(max(point.share(bound) for point in simulated), 1.0)
    draw(sim_picture, sim_classes, lambda point: point.share(bound),
         "error against ngspice (share of the bound)", f"Our tables against signoff's ngspice runs, {corner_name}",
         bins=[0.05 * step for step in range(math.ceil(widest / 0.05) + 1)])

    # MARKDOWN
    lines = [
        f"# Error per arc class, {corner_name} corner",
        "",
        "| run | |",
        "|---|---|",
        f"| command | `{command}` |",
        f"| commit | {revision} |",
        f"| kit | {kit.KIT} at {kit.kit_root()}, standard-cell Liberty {kit_library.revision} |",
        f"| ngspice | {ngspice} |",
        f"| signoff | report version {version}, verdict `{verdict}` |",
        "",
        "An arc class is the arc's structure (the most channel-connected stages on a path from its input "
        "to its output in the transistor netlist, and for a one-stage arc the deepest stack at the output), "
        "the sense of the arc (its vector's for a `when` arc), the output edge and the quantity. The bound "
        "against ngspice is 5% or 2 ps, whichever is larger.",
        "",
        "## Against the kit's tables",
        "",
        f"signoff's median over every entry: {median:.2f}%. "
        f"Read from {signoff / 'models' / f'reference.{corner_name}.csv'} ({len(kit_points)} entries); "
        f"the picture is {kit_picture.name}. The bins count entries by absolute error.",
        "",
        *kit_table(kit_classes),
        "",
        "## Against ngspice",
        "",
        f"The table_ps and ngspice_ps figures of the delay and slew items of signoff's arcs check "
        f"({len(simulated)} items, on the grid and between points); the picture is {sim_picture.name}. "
        "Where signoff gives two side states, the error is taken to the nearer end of their range. "
        "The bins count items by share of the bound.",
        "",
        *sim_table(sim_classes, bound),
        "",
        "## Refinement probes",
        "",
        f"The worst remaining probe of each arc, edge and table, from {probes}, on the slowest vector "
        "of each edge. A probe checks bilinear interpolation of the grid against an ngspice run at the "
        "middle of an interval. Probes lie on grid lines only (the table edges and the middle lines of the "
        "first index), and interpolation misses most at cell centres, so these figures can be lower than "
        "the error between points (design review row B5).",
        "",
        *probe_table(probe_classes),
        "",
        "## Constraints",
        "",
        "Each constraint table of the library beside the kit's, from the same reference table, with signoff's "
        "items that simulate it at one grid point (working at the written value and disturbed short of it). "
        "Our constraints and the kit's are found by different criteria, so the difference is for comparison "
        "only and in ps, since many values lie near zero.",
        "",
        *(constraint_table(constraint_points, constraint_items) if constraint_points else ["No constraint table."]),
        "",
        "Not in these tables: the capacitance items of the arcs check, and signoff's other checks.",
    ]
    markdown = output / f"errors_{corner_name}.md"
    markdown.write_text("\n".join(lines) + "\n")
    return markdown, kit_picture, sim_picture
