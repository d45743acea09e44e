import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..discovery import netlist
from ..errors import UsageError
from ..files import unwritable
from .errors import QUANTITIES, Classifier, ReportError, grouped, read_reference, worst
from .provenance import commit

PLAIN_LIBRARY = "build/lib/utsens_{corner}.lib"


@dataclass(frozen=True)
class Table:
    arc: str                                # A-Y, A-Y@when or A-Z~timing_type
    slews: tuple[float, ...]                # s
    loads: tuple[float, ...]                # F
    values: tuple[tuple[float, ...], ...]   # s


@dataclass(frozen=True)
class Shift:
    cell: str
    arc: str
    table: str
    slew: float         # s
    load: float         # F
    plain: float        # s
    extracted: float    # s

    @property
    def shift_pct(self):
        return 100 * (self.extracted - self.plain) / abs(self.plain)

    @property
    def place(self):
        return f"{self.cell} {self.arc} {self.table} at {self.slew * 1e12:.4g} ps, {self.load * 1e15:.4g} fF"


@dataclass(frozen=True)
class Unpaired:
    cell: str
    arc: str
    tables: tuple[str, ...]
    library: str        # plain or extracted, the one that holds the tables


def plain_library(given, corner_name):
    """The plain library of --plain-lib, or the corner's library of make liberty."""
    return Path(given) if given else Path(PLAIN_LIBRARY.format(corner=corner_name))


# READERS

def arc_name(arc):
    """The arc as signoff names it and the classifier takes it."""
    name = f"{arc.related_pin}-{arc.output}"
    if arc.when is not None:
        return f"{name}@{arc.when}"
    if arc.timing_type != "combinational":
        return f"{name}~{arc.timing_type}"
    return name


def read_tables(path):
    """The first line, units and delay and slew tables of a library written by utsens liberty, a
    three-state disable's delays only. The tables are given by cell, then by (related pin, output,
    timing type, when, table)."""
    path = Path(path)
    try:
        library = kit.KitLibrary.read(path)
        cells = {name: library.cell(name) for name in library.cell_names}
    except kit.KitError as error:
        message = str(error)
        raise ReportError(message if str(path) in message else f"{path}: {message}") from None
    if not cells:
        raise ReportError(f"{path}: the library holds no cell")

    tables = {}
    for name, cell in cells.items():
        found = tables[name] = {}
        for arc in cell.arcs:
            for table, values in arc.tables.items():
                # A disabled output floats, so the writer gives its transitions as zeros
                if arc.timing_type == "three_state_disable" and QUANTITIES[table][1] == "slew":
                    continue
                key = (arc.related_pin, arc.output, arc.timing_type, arc.when, table)
                if key in found:
                    raise ReportError(f"{path}: {name} has two {table} tables of {arc_name(arc)} "
                                      f"under {arc.timing_type}")
                found[key] = Table(arc_name(arc), *arc.grids[kit.EDGE_TABLES[table]], values)
    first = path.read_text(encoding="utf-8").split("\n", 1)[0]
    return first, (library.header.time_unit, library.header.capacitance_unit), tables


def reference_points(path, cells, extracted_lib, others=True):
    """The entries of signoff's reference table on the cells of the extracted library, each of
    which must have some. Without others, the table may hold no other cell."""
    points = read_reference(path)
    found = {point.cell for point in points}
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ReportError(f"{path}: no entries of {', '.join(missing)}, which {extracted_lib} holds")
    strays = sorted(found - set(cells))
    if strays and not others:
        raise ReportError(f"{path}: entries of {', '.join(strays)}, which {extracted_lib} lacks")
    return [point for point in points if point.cell in cells]


# PAIRS

def pair_tables(plain, extracted, plain_lib, extracted_lib):
    """The shift of each entry at an index point that both tables of a pair hold, in the order of
    the extracted library; the entries of the extracted tables off the plain grid; and the arcs
    whose tables only one library holds."""
    shifts = []
    unpaired = []
    off_grid = 0
    for cell, tables in extracted.items():
        if cell not in plain:
            raise ReportError(f"{extracted_lib}: {cell} is not in the plain library {plain_lib}")
        own = plain[cell]

        for library, first, second in (("plain", own, tables), ("extracted", tables, own)):
            alone = {}
            for key, table in first.items():
                if key not in second:
                    alone.setdefault(table.arc, []).append(key[4])
            unpaired += [Unpaired(cell, arc, tuple(names), library) for arc, names in alone.items()]

        for key, table in tables.items():
            if key not in own:
                continue
            base = own[key]
            rows = [(row, base.slews.index(slew)) for row, slew in enumerate(table.slews) if slew in base.slews]
            columns = [(column, base.loads.index(load)) for column, load in enumerate(table.loads)
                       if load in base.loads]
            if not rows or not columns:
                raise ReportError(f"{extracted_lib}: {cell} {table.arc} {key[4]} shares no index point "
                                  f"with its table in {plain_lib}")
            off_grid += len(table.slews) * len(table.loads) - len(rows) * len(columns)
            for row, plain_row in rows:
                for column, plain_column in columns:
                    shift = Shift(cell, table.arc, key[4], table.slews[row], table.loads[column],
                                  base.values[plain_row][plain_column], table.values[row][column])
                    if shift.plain == 0:
                        raise ReportError(f"{plain_lib}: {shift.place} is 0, so the shift has no percentage")
                    shifts.append(shift)
    return shifts, unpaired, off_grid


# TABLES

def shift_table(classes):
    lines = ["| arc class | entries | median shift | largest shift |", "|---|---|---|---|"]
    for arc_class, shifts in classes.items():
        far = worst(shifts, lambda shift: abs(shift.shift_pct))
        lines.append(f"| {arc_class.label()} | {len(shifts)} | "
                     f"{statistics.median(shift.shift_pct for shift in shifts):+.2f}% | "
                     f"{far.shift_pct:+.2f}% ({far.place}) |")
    return lines


def unpaired_table(unpaired):
    lines = ["| cell | arc | tables | only in |", "|---|---|---|---|"]
    for item in unpaired:
        lines.append(f"| {item.cell} | {item.arc} | {', '.join(item.tables)} | the {item.library} library |")
    return lines


def _median_error(points):
    return statistics.median(abs(point.error_pct) for point in points)


def kit_pair_table(plain_classes, extracted_classes):
    lines = ["| arc class | plain entries | plain median abs. error | extracted entries | "
             "extracted median abs. error |", "|---|---|---|---|---|"]
    for arc_class in sorted(set(plain_classes) | set(extracted_classes)):
        columns = []
        for classes in (plain_classes, extracted_classes):
            points = classes.get(arc_class, [])
            columns += [str(len(points)), f"{_median_error(points):.2f}%" if points else "none"]
        lines.append(f"| {arc_class.label()} | {' | '.join(columns)} |")
    return lines


# REPORT

def write_extracted_report(plain_lib, extracted_lib, plain_signoff, extracted_signoff, corner_name, output_dir,
                           command):
    """extracted_CORNER.md in output_dir: the shift of the extracted library's delay and slew
    tables from the plain library's, and both against the kit's tables, per arc class. The
    result is the file written."""
    markdown = Path(output_dir) / f"extracted_{corner_name}.md"
    place = unwritable(markdown)
    if place:
        raise UsageError(place)
    plain_lib, extracted_lib = Path(plain_lib), Path(extracted_lib)

    # PAIRS
    plain_first, plain_units, plain = read_tables(plain_lib)
    extracted_first, extracted_units, extracted = read_tables(extracted_lib)
    if extracted_units != plain_units:
        # index points are matched exactly, which holds only in the same units
        raise ReportError(f"{extracted_lib}: time and capacitance units {extracted_units} are not those of "
                          f"{plain_lib}, {plain_units}")
    shifts, unpaired, off_grid = pair_tables(plain, extracted, plain_lib, extracted_lib)

    # KIT ENTRIES
    plain_csv, extracted_csv = (Path(folder) / "models" / f"reference.{corner_name}.csv"
                                for folder in (plain_signoff, extracted_signoff))
    plain_points = reference_points(plain_csv, extracted, extracted_lib)
    extracted_points = reference_points(extracted_csv, extracted, extracted_lib, others=False)

    classify = Classifier(netlist.parse(kit.spice_netlist()))
    revision = commit()

    def by_table(item):
        return classify(item.cell, item.arc, *QUANTITIES[item.table])

    shift_classes = grouped(shifts, by_table)
    plain_classes = grouped(plain_points, by_table)
    extracted_classes = grouped(extracted_points, by_table)

    # MARKDOWN
    pairs = len({(shift.cell, shift.arc, shift.table) for shift in shifts})
    further = len(set(plain) - set(extracted))
    lines = [
        f"# Extracted against plain netlists, {corner_name} corner",
        "",
        "| run | |",
        "|---|---|",
        f"| command | `{command}` |",
        f"| commit | {revision} |",
        f"| plain library | {plain_lib}, first line `{plain_first}` |",
        f"| extracted library | {extracted_lib}, first line `{extracted_first}` |",
        "",
        "The extracted library is characterised from the netlists that Magic extracts from the kit's layout, "
        "with the same writer as the plain library and on a sample of its cells. Its arcs start from the plain "
        "library's indices, so most of its index points are also points of the plain tables.",
        "",
        "## Shift from the plain library",
        "",
        "The shift of an entry is (extracted - plain) / |plain|. Tables are paired by cell, related pin, output "
        "pin, timing type, `when` and table name, and their entries by the index values (slew, load) that both "
        "tables hold exactly. An arc class is the arc's structure in the kit's transistor netlist, the sense "
        "of the arc (its vector's for a `when` arc), the output edge and the quantity.",
        "",
        f"{len(shifts)} entries of {pairs} pairs of tables over {len(extracted)} cells are compared. "
        f"{off_grid} entries of the extracted tables lie at index points that the plain table lacks and are "
        f"not compared. The plain library holds {further} further cells.",
        "",
        *(shift_table(shift_classes) if shifts else ["No table of the extracted library has a partner."]),
        "",
        "### Tables in one library only",
        "",
        *(unpaired_table(unpaired) if unpaired else ["Every table has its partner in the other library."]),
        "",
        "## Against the kit's tables",
        "",
        "The error of an entry is |own - kit| / |kit| over signoff's reference table of each library, "
        "models/reference.CORNER.csv, one entry for each point of our default-arc tables with the kit's value "
        "there. Both medians are taken on the cells of the extracted library only, so they cover the same cells.",
        "",
        "| library | reference table | entries | median abs. error |",
        "|---|---|---|---|",
        f"| plain | {plain_csv} | {len(plain_points)} | {_median_error(plain_points):.2f}% |",
        f"| extracted | {extracted_csv} | {len(extracted_points)} | {_median_error(extracted_points):.2f}% |",
        "",
        *kit_pair_table(plain_classes, extracted_classes),
    ]
    markdown.parent.mkdir(parents=True, exist_ok=True)
    markdown.write_text("\n".join(lines) + "\n")
    return markdown
