import csv
import json
import math
import statistics
import re
from dataclasses import dataclass
from pathlib import Path

from ..characterize.probes import PROBE_FIELDS
from ..characterize.refinement import excess
from ..errors import UtsensError
from ..liberty.header import CONSTRAINT_TYPES, SEQUENTIAL_TYPES, THREE_STATE_TYPES

KIT_BINS = (0.0, 1.0, 2.0, 5.0, 10.0, 25.0)     # |own - kit| / kit in %, each bin [low, next)
SHARE_BINS = (0.0, 0.25, 0.5, 0.75, 1.0)        # |table - ngspice| as a share of the bound
QUANTITIES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
              "rise_transition": ("rise", "slew"), "fall_transition": ("fall", "slew")}
REFERENCE_FIELDS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TIMING_TYPES = ("combinational", *THREE_STATE_TYPES, *SEQUENTIAL_TYPES)
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
# signoff's arcs items of constraints: CELL/CORNER/KIND/RELATED-PIN/EDGE
CONSTRAINT_ITEMS = ("setup", "hold", "recovery", "removal", "pulse")
BEND = re.compile(r"bend[1-9][0-9]*")             # signoff's item at a sharp bend of a table
# signoff names a three-state arc by the sense of its group: TE_B-Z~neg is the enable of an active-low pin
SIGNOFF_SENSES = {"neg": "negative_unate", "pos": "positive_unate"}


class ReportError(UtsensError):
    pass


@dataclass(frozen=True, order=True)
class ArcClass:
    structure: str
    sense: str
    edge: str
    quantity: str   # delay or slew

    def label(self):
        return f"{self.structure}, {self.sense}, {self.edge} {self.quantity}"


@dataclass(frozen=True)
class KitPoint:
    cell: str
    arc: str            # A-Y, or A-Y@when
    table: str
    index: str
    own: float          # ps
    kit: float          # ps

    @property
    def error_pct(self):
        return 100 * (self.own - self.kit) / abs(self.kit)


@dataclass(frozen=True)
class ConstraintPoint:
    cell: str
    arc: str            # RELATED-PIN, as signoff writes it
    timing_type: str
    table: str          # rise_constraint or fall_constraint
    index: str
    own: float          # ps
    kit: float          # ps

    @property
    def difference(self):
        """In ps: a constraint near zero has no useful percentage."""
        return self.own - self.kit


@dataclass(frozen=True)
class ConstraintItem:
    cell: str
    kind: str           # setup, hold, recovery, removal or pulse
    arc: str
    edge: str
    status: str
    text: str
    corner: str = ""


@dataclass(frozen=True)
class SimPoint:
    cell: str
    arc: str
    edge: str
    quantity: str
    between: bool
    table: float        # ps
    low: float          # ngspice ps, slowest and fastest side state allowed
    high: float
    corner: str = ""
    pending: str = ""   # the reason of the pending row that signoff let the item stand open under

    @property
    def name(self):
        """signoff's name of the item."""
        return "/".join([self.cell, self.corner, self.quantity, self.arc, self.edge] + ["between"] * self.between)

    @property
    def error(self):
        # zero inside the range of side states, else the distance to its nearer end
        if self.table > self.high:
            return self.table - self.high
        if self.table < self.low:
            return self.table - self.low
        return 0.0

    @property
    def reference(self):
        return self.high if self.table > self.high else self.low

    def share(self, bound):
        return excess(self.error * 1e-12, self.reference * 1e-12, bound)

    @property
    def error_pct(self):
        return 100 * self.error / abs(self.reference)


@dataclass(frozen=True)
class ProbePoint:
    cell: str
    arc: str
    sense: str
    vector: str
    edge: str
    quantity: str
    error: float        # ps, bilinear less ngspice
    ngspice: float
    slew: float         # ps
    load: float         # fF
    share: float
    state: str


# READERS

def _rows(path, fields):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != fields:
            raise ReportError(f"{path}:1: header {header!r}, expected {','.join(fields)}")
        rows = []
        for number, row in enumerate(reader, 2):
            if len(row) != len(fields):
                raise ReportError(f"{path}:{number}: {len(row)} fields, expected {len(fields)}")
            rows.append((number, dict(zip(fields, row))))
    if not rows:
        raise ReportError(f"{path}: no rows below the header")
    return rows


def _number(path, number, row, key):
    try:
        value = float(row[key])
    except ValueError:
        raise ReportError(f"{path}:{number}: {key} {row[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}:{number}: {key} is {row[key]!r}")
    return value


def read_reference(path):
    """signoff's own and kit figures of every delay and slew table entry (models/reference.CORNER.csv);
    constraint rows are read by read_constraint_reference."""
    points = []
    for number, row in _rows(path, REFERENCE_FIELDS):
        if _constraint_row(path, number, row):
            continue
        if row["table"] not in QUANTITIES:
            raise ReportError(f"{path}:{number}: table {row['table']!r} is not a delay or slew table")
        if row["timing_type"] not in TIMING_TYPES:
            raise ReportError(f"{path}:{number}: timing type {row['timing_type']!r} is not combinational, "
                              "three-state or sequential")
        kit = _number(path, number, row, "kit_ps")
        if kit == 0:
            raise ReportError(f"{path}:{number}: kit figure is 0 ps, so the error has no percentage")
        # signoff names a three-state arc's items by its sense, so its rows take the timing type
        arc = f"{row['arc']}~{row['timing_type']}" if row["timing_type"] in THREE_STATE_TYPES else row["arc"]
        points.append(KitPoint(row["cell"], arc, row["table"], row["index"],
                               _number(path, number, row, "own_ps"), kit))
    return points


def _constraint_row(path, number, row):
    """Whether the row is a constraint entry; a constraint table under another timing type fails."""
    if row["table"] not in CONSTRAINT_TABLES:
        return False
    if row["timing_type"] not in CONSTRAINT_TYPES:
        raise ReportError(f"{path}:{number}: a {row['table']} under timing type {row['timing_type']!r}")
    return True


def read_constraint_reference(path):
    """signoff's own and kit figures of every constraint table entry."""
    points = []
    for number, row in _rows(path, REFERENCE_FIELDS):
        if _constraint_row(path, number, row):
            points.append(ConstraintPoint(row["cell"], row["arc"], row["timing_type"], row["table"], row["index"],
                                          _number(path, number, row, "own_ps"), _number(path, number, row, "kit_ps")))
    return points


def _arcs_items(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        return report, report["checks"]["arcs"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: not a signoff report with an arcs check ({error})") from None


def _constraint_item(path, name, item):
    """The item as a constraint, None for an item of another kind, or a ReportError for a
    constraint item of another shape."""
    parts = name.split("/")
    if len(parts) < 3 or parts[2] not in CONSTRAINT_ITEMS:
        return None
    if len(parts) != 5 or parts[4] not in ("rise", "fall") or not isinstance(item.get("status"), str):
        raise ReportError(f"{path}: arcs item {name!r} is not CELL/CORNER/{'|'.join(CONSTRAINT_ITEMS)}/ARC/EDGE "
                          "with a status")
    return ConstraintItem(parts[0], parts[2], parts[3], parts[4], item["status"], str(item.get("text", "")), parts[1])


def read_signoff_constraints(path):
    """The constraint items of signoff's arcs check."""
    _, items = _arcs_items(path)
    return [found for item in items if (found := _constraint_item(path, item.get("name", ""), item)) is not None]


def read_signoff(path):
    """The verdict, figures and delay and slew items of signoff's report.json; its constraint items
    are read by read_signoff_constraints."""
    path = Path(path)
    report, arcs = _arcs_items(path)
    try:
        verdict, figures = report["verdict"], report["figures"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path}: not a signoff report with an arcs check ({error})") from None

    points = []
    for item in arcs:
        name = item.get("name", "")
        parts = name.split("/")
        if len(parts) >= 3 and parts[2] == "capacitance":
            continue
        if _constraint_item(path, name, item) is not None:
            continue
        # between grid points, or at a sharp bend of the table, which lies on a grid point
        between = parts[-1] == "between"
        if between or BEND.fullmatch(parts[-1]):
            parts = parts[:-1]
        if len(parts) != 5 or parts[2] not in ("delay", "slew") or parts[4] not in ("rise", "fall"):
            raise ReportError(f"{path}: arcs item {name!r} is not CELL/CORNER/delay|slew/ARC/EDGE[/between|/bendN]")
        try:
            table = float(item["table_ps"])
            simulated = [float(value) for value in item["ngspice_ps"]]
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{path}: arcs item {name!r} has no table_ps and ngspice_ps figures "
                              f"({item.get('status')}: {item.get('text')})") from None
        if not simulated or not all(math.isfinite(value) for value in simulated + [table]):
            raise ReportError(f"{path}: arcs item {name!r} has figures {item['table_ps']!r}, "
                              f"{item['ngspice_ps']!r}")
        points.append(SimPoint(parts[0], parts[3], parts[4], parts[2], between, table,
                               min(simulated), max(simulated), parts[1], str(item.get("pending") or "")))
    if not points:
        raise ReportError(f"{path}: the arcs check holds no delay or slew item")
    return verdict, figures, report.get("version"), points


def read_probes(path):
    points = []
    for number, row in _rows(path, PROBE_FIELDS):
        if row["edge"] not in ("rise", "fall") or row["table"] not in ("delay", "transition"):
            raise ReportError(f"{path}:{number}: edge {row['edge']!r} and table {row['table']!r}")
        if row["state"] not in ("kept", "miss"):
            raise ReportError(f"{path}:{number}: state {row['state']!r} is not kept or miss")
        figures = [_number(path, number, row, key)
                   for key in ("error_ps", "ngspice_ps", "slew_ps", "load_ff", "share")]
        if figures[1] == 0:
            raise ReportError(f"{path}:{number}: ngspice_ps is 0, so the error has no percentage")
        quantity = "delay" if row["table"] == "delay" else "slew"
        points.append(ProbePoint(row["cell"], row["arc"], row["sense"], row["vector"], row["edge"],
                                 quantity, *figures, row["state"]))
    return points


# CLASSES

class Classifier:
    """Arc classes from the transistor netlist: the stages the arc passes through (design review
    row L4) and the sense of the arc (the default arc) or of its vector (a when arc). A
    three-state arc is named A-Z~TIMING_TYPE, or A-Z~neg and A-Z~pos by its sense as signoff
    names it, and its class adds the timing type to the stages."""

    def __init__(self, subckts):
        self.subckts = subckts
        self.cells = {}

    def _cell(self, cell):
        if cell not in self.cells:
            from ..discovery import logic, switch

            if cell not in self.subckts:
                raise ReportError(f"{cell} is not in the kit netlist")
            subckt = self.subckts[cell]
            derived = logic.analyse(subckt)
            arcs = {}
            for arc in derived.arcs:
                name = f"{arc.input}-{arc.output}"
                if derived.storage is not None:
                    structure = f"{derived.storage.kind}, combinational"
                else:
                    structure = switch.arc_structure(subckt, arc.input, arc.output)
                arcs[name] = (structure, arc.sense)
                for vector in arc.vectors:
                    if vector.when:
                        arcs[f"{name}@{vector.when}"] = (structure, vector.sense)
            for arc in derived.sequential_arcs:
                # a stored cell's arcs pass through its loops, so their class is the storage and the timing type
                name = f"{arc.input}-{arc.output}"
                entry = (f"{derived.storage.kind}, {arc.timing_type}", arc.sense)
                arcs[name] = arcs[f"{name}~{arc.timing_type}"] = entry
                for vector in arc.vectors:
                    arcs[f"{name}@{vector.when}"] = (entry[0], vector.sense)
            for arc in derived.state_arcs:
                name = f"{arc.input}-{arc.output}"
                entry = (f"{switch.arc_structure(subckt, arc.input, arc.output)}, {arc.timing_type}", arc.sense)
                arcs[f"{name}~{arc.timing_type}"] = entry
                short = next(key for key, sense in SIGNOFF_SENSES.items() if sense == arc.sense)
                if f"{name}~{short}" in arcs:
                    raise ReportError(f"{cell}: two three-state arcs {name} have the sense {arc.sense}")
                arcs[f"{name}~{short}"] = entry
            self.cells[cell] = arcs
        return self.cells[cell]

    def __call__(self, cell, arc, edge, quantity):
        arcs = self._cell(cell)
        if arc not in arcs:
            raise ReportError(f"{cell} has no arc or when {arc!r} in its derived logic")
        return ArcClass(*arcs[arc], edge, quantity)


def bin_counts(values, edges):
    counts = [0] * len(edges)
    for value in values:
        if not value >= edges[0]:
            raise ReportError(f"{value!r} lies below the first bin")
        counts[max(k for k, low in enumerate(edges) if value >= low)] += 1
    return counts


def _bin_names(edges, unit):
    names = [f"{low:g} to {high:g}{unit}" for low, high in zip(edges, edges[1:])]
    return names + [f"{edges[-1]:g}{unit} and over"]


def worst(items, key):
    """The item of greatest key; the first of equals, so order never decides between unequal ones."""
    if not items:
        return None
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


def grouped(points, classify):
    classes = {}
    for point in points:
        classes.setdefault(classify(point), []).append(point)
    return dict(sorted(classes.items()))


# TABLES

def kit_table(classes):
    lines = ["| arc class | entries | median abs. error | worst error | " +
             " | ".join(_bin_names(KIT_BINS, "%")) + " |",
             "|---|---|---|---|" + "---|" * len(KIT_BINS)]
    for arc_class, points in classes.items():
        errors = [abs(point.error_pct) for point in points]
        far = worst(points, lambda point: abs(point.error_pct))
        counts = bin_counts(errors, KIT_BINS)
        lines.append(f"| {arc_class.label()} | {len(points)} | {statistics.median(errors):.2f}% | "
                     f"{far.error_pct:+.2f}% ({far.cell} {far.arc} {far.table} [{far.index}]) | " +
                     " | ".join(str(count) for count in counts) + " |")
    return lines


def constraint_table(points, items):
    """Per timing type and table: signoff's items and their verdicts, and our entries against the
    kit's, in ps, for comparison only."""
    lines = ["| cell, arc and timing type | table | signoff's items passed | entries | "
             "median difference from the kit | largest difference |", "|---|---|---|---|---|---|"]
    groups = grouped(points, lambda point: (point.cell, point.timing_type, point.arc, point.table))
    for (cell, timing_type, arc, table), ours in groups.items():
        kind = "pulse" if timing_type == "min_pulse_width" else timing_type.split("_")[0]
        edge = table.split("_")[0]
        checked = [item for item in items if (item.cell, item.kind, item.arc, item.edge) == (cell, kind, arc, edge)]
        far = worst(ours, lambda point: abs(point.difference))
        lines.append(f"| {cell} {arc} {timing_type} | {table} | "
                     f"{sum(item.status == 'pass' for item in checked)} of {len(checked)} | {len(ours)} | "
                     f"{statistics.median(point.difference for point in ours):+.1f} ps | "
                     f"{far.difference:+.1f} ps ({far.own:.1f} against {far.kit:.1f} at [{far.index}]) |")
    return lines


def sim_table(classes, bound):
    lines = ["| arc class | items | worst on the grid | worst between points | " +
             " | ".join(_bin_names(SHARE_BINS, "")) + " |",
             "|---|---|---|---|" + "---|" * len(SHARE_BINS)]
    for arc_class, points in classes.items():
        cells = []
        for between in (False, True):
            ours = [point for point in points if point.between == between]
            far = worst(ours, lambda point: point.share(bound))
            cells.append("none" if far is None else
                         f"{far.share(bound):.2f} of the bound, {far.error:+.2f} ps ({far.error_pct:+.2f}%), "
                         f"{far.cell} {far.arc}")
        counts = bin_counts([point.share(bound) for point in points], SHARE_BINS)
        lines.append(f"| {arc_class.label()} | {len(points)} | {cells[0]} | {cells[1]} | " +
                     " | ".join(str(count) for count in counts) + " |")
    return lines


def probe_table(classes):
    lines = ["| arc class | probe tables | worst remaining probe | at slew, load | missed |",
             "|---|---|---|---|---|"]
    for arc_class, points in classes.items():
        far = worst(points, lambda point: point.share)
        missed = sum(point.state == "miss" for point in points)
        lines.append(f"| {arc_class.label()} | {len(points)} | {far.share:.2f} of the bound, "
                     f"{far.error:+.2f} ps ({100 * far.error / abs(far.ngspice):+.2f}%), "
                     f"{far.cell} {far.arc} | {far.slew:.4g} ps, {far.load:.4g} fF | {missed} |")
    return lines


# PICTURES

def draw(path, classes, value, xlabel, title, bins=30):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count = len(classes)
    columns = 4
    rows = (count + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(4 * columns, 2.6 * rows), squeeze=False)
    for axis in axes.flat[count:]:
        axis.set_visible(False)
    for axis, (arc_class, points) in zip(axes.flat, classes.items()):
        axis.hist([value(point) for point in points], bins=bins, color="tab:blue")
        axis.set_title(arc_class.label(), fontsize=8)
        axis.set_xlabel(xlabel, fontsize=8)
        axis.tick_params(labelsize=7)
    figure.suptitle(title, fontsize=10)
    # Fixed margins: tight_layout measured every tick label and took half of the report's time
    height = 2.6 * rows
    figure.subplots_adjust(left=0.04, right=0.99, bottom=0.5 / height, top=1 - 0.9 / height, wspace=0.25,
                           hspace=0.9)
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)
