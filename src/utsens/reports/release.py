import json
import re
from pathlib import Path

from ..characterize.refinement import ARC_BOUND
from ..errors import UsageError
from ..files import unwritable
from .errors import ReportError, read_signoff, worst
from .pending import read_rows
from .provenance import commit

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
WRITTEN = re.compile(r"^written: (?P<library>.+) \((?P<models>\d+) of (?P<cells>\d+) cells\)$")
POINTS = re.compile(r"^points: (?P<points>\d+), of which (?P<simulated>\d+) simulated in ngspice "
                    r"and (?P<cached>\d+) taken from the cache$")
WALL = re.compile(r"^wall (?P<wall>\d+) s, CPU (?P<cpu>\d+) s, (?P<workers>\d+) workers$")
SUMMARY = re.compile(r"^(?P<library>.+): (?P<rows>\d+) rows: (?P<passed>\d+) pass, (?P<missed>\d+) miss, "
                     r"(?P<skipped>\d+) not run; bound (?P<bound>\S+% or \S+ ps)"
                     r"(?:; worst (?P<share>\d+\.\d+) of the bound \((?P<where>.+)\))?$")
ROW_VERDICTS = ("PASS ", "MISS ", "NOT RUN ")


# READERS

def _liberty_run(path):
    """The written, points and wall lines of a run summary of utsens liberty, and its misses."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such liberty report")
    lines = path.read_text().splitlines()
    found = {}
    for what, pattern in (("written", WRITTEN), ("points", POINTS), ("wall", WALL)):
        matches = [match for line in lines if (match := pattern.match(line))]
        if len(matches) != 1:
            raise ReportError(f"{path}: {len(matches)} {what} lines, expected one "
                              "as utsens liberty writes it")
        found.update(matches[0].groupdict())
    found["misses"] = [line.removeprefix("miss: ") for line in lines if line.startswith("miss: ")]
    return found


def _constraint_run(path, bound):
    """The summary line of utsens check-constraints and its MISS rows as printed. Any line with
    " rows: " that is no row counts as a summary, so a garbled summary fails to parse and is not
    passed over."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such constraints report")
    lines = path.read_text().splitlines()
    summaries = [line for line in lines if " rows: " in line and not line.startswith(ROW_VERDICTS)]
    if len(summaries) != 1:
        raise ReportError(f"{path}: {len(summaries)} summary lines, expected one "
                          "as utsens check-constraints prints it")
    match = SUMMARY.match(summaries[0])
    if not match:
        raise ReportError(f"{path}: the summary line does not parse as utsens check-constraints "
                          f"prints it: {summaries[0]!r}")
    found = match.groupdict()
    counts = [int(found[key]) for key in ("passed", "missed", "skipped")]
    if sum(counts) != int(found["rows"]):
        raise ReportError(f"{path}: the summary's pass, miss and not run add up to {sum(counts)}, "
                          f"not its {found['rows']} rows")
    held = f"{bound.percent:g}% or {bound.seconds * 1e12:g} ps"
    if found["bound"] != held:
        raise ReportError(f"{path}: the rows are held to {found['bound']}, not the release's {held}")

    found["misses"] = [line for line in lines if line.startswith("MISS ")]
    if len(found["misses"]) != int(found["missed"]):
        raise ReportError(f"{path}: the summary gives {found['missed']} miss against "
                          f"{len(found['misses'])} MISS lines")
    return found


def _verdict(path, verdict):
    """signoff's verdict word, from report.json's verdict or from its printed last line."""
    words = verdict.split() if isinstance(verdict, str) else []
    if words[:1] == ["SIGNOFF"]:
        words = words[1:]
    if not words or words[0] not in VERDICTS:
        raise ReportError(f"{path}: verdict {verdict!r} is none of signoff's ({', '.join(VERDICTS)})")
    return words[0]


def _failing_items(path):
    """The report's name and the (check, name, status, text) of each item that did not pass."""
    report = json.loads(Path(path).read_text())
    failing = []
    for check, result in report["checks"].items():
        items = result.get("items", []) if isinstance(result, dict) else []
        for item in items:
            if isinstance(item, dict) and item.get("status") != "pass":
                failing.append((check, str(item.get("name", "")), str(item.get("status")), str(item.get("text", "")),
                                str(item.get("pending") or "")))
    return str(report.get("name", "")), failing


def _own_rows(rows, report_name):
    """The pending rows keyed by this configuration's name; signoff alone decides which item each covers."""
    return [(key, reason) for _, key, reason in rows if key.split(":", 1)[0] == report_name]


def _listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def _cell(text):
    return str(text).replace("|", "\\|")


# REPORT

def write_release_report(signoff, reports, corners, pending, output, command):
    """The release notes of the libraries of every corner: the runs of utsens liberty, signoff's
    verdict, the worst item against ngspice of each corner and each cell, and the rows of utsens
    check-constraints. The result is the file written."""
    output = Path(output)
    place = unwritable(output)
    if place:
        raise UsageError(place)
    bound = ARC_BOUND
    signoff = Path(signoff)
    report = signoff / "report.json"
    verdict, figures, version, points = read_signoff(report)
    word = _verdict(report, verdict)
    runs = {corner: _liberty_run(Path(reports) / f"liberty_{corner}.txt") for corner in corners}
    checks = {corner: _constraint_run(Path(reports) / f"constraints_{corner}.txt", bound) for corner in corners}
    medians = {}
    for corner in corners:
        median = figures.get(f"kit_median_error_{corner}_plain_pct")
        if not isinstance(median, (int, float)) or isinstance(median, bool):
            raise ReportError(f"{report}: no figure kit_median_error_{corner}_plain_pct")
        medians[corner] = median
    every_point = {corner: [point for point in points if point.corner == corner] for corner in corners}
    for corner, ours in every_point.items():
        if not ours:
            raise ReportError(f"{report}: the arcs check holds no delay or slew item at {corner}")
    # an item that signoff let stand open under a pending row is shown apart, under its row
    at_corner = {corner: [point for point in ours if not point.pending] for corner, ours in every_point.items()}
    standing = [point for corner in corners for point in every_point[corner] if point.pending]
    revision = commit()

    # CORNERS
    lines = [
        f"Written by `make release` with `{command}`; do not edit it by hand.",
        "",
        "# Release",
        "",
        "| run | |",
        "|---|---|",
        f"| commit | {revision} |",
        f"| signoff | version {version} |",
        f"| verdict | `SIGNOFF {word}` |",
        "",
        f"We build the library of each corner with `utsens liberty` and judge them together with signoff's "
        f"release bars. A share of 1.00 is the bound against ngspice, {bound.percent:g}% or "
        f"{bound.seconds * 1e12:g} ps, whichever is larger. An error is our table less the nearer end of "
        "ngspice's range of side states, in ps. The worst items leave out those that signoff let stand open "
        "under a row of the pending list; they are given under Items under pending rows.",
        "",
        "## Corners",
        "",
        "| corner | cells written | points | simulated | CPU | wall | workers | kit median | "
        "worst between points | error | item |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        run = runs[corner]
        far = worst([point for point in at_corner[corner] if point.between], lambda point: point.share(bound))
        if far is None:
            raise ReportError(f"{report}: the arcs check holds no item between points at {corner}")
        worst_cells = f"{far.share(bound):.2f} of the bound | {far.error:+.2f} ps | `{_cell(far.name)}`"
        lines.append(f"| {corner} | {run['models']} of {run['cells']} | {run['points']} | {run['simulated']} | "
                     f"{run['cpu']} s | {run['wall']} s | {run['workers']} | {medians[corner]:.2f}% | "
                     f"{worst_cells} |")

    # CELLS
    lines += ["", "## Worst item of each cell", "",
              f"Each cell's worst item is taken over the grid points and the points between them at "
              f"{_listed(corners)}.", "",
              "| cell | share of the bound | error | corner | item |", "|---|---|---|---|---|"]
    cells = {}
    for corner in corners:
        for point in every_point[corner]:
            cells.setdefault(point.cell, [])
            if not point.pending:
                cells[point.cell].append(point)
    for cell, ours in cells.items():
        far = worst(ours, lambda point: point.share(bound))
        if far is None:
            lines.append(f"| {cell} | every item stands under a pending row | | | |")
            continue
        lines.append(f"| {cell} | {far.share(bound):.2f} | {far.error:+.2f} ps | {far.corner} | `{_cell(far.name)}` |")

    # ITEMS UNDER PENDING ROWS
    lines += ["", "## Items under pending rows", ""]
    if standing:
        lines += ["Each row's reason as signoff gives it, the delay and slew items it holds open and the worst of "
                  "them against signoff's own runs.", "",
                  "| reason | items | worst share of the bound | error | item |", "|---|---|---|---|---|"]
        reasons = {}
        for point in standing:
            reasons.setdefault(point.pending, []).append(point)
        for reason, ours in reasons.items():
            far = worst(ours, lambda point: point.share(bound))
            lines.append(f"| {_cell(reason)} | {len(ours)} | {far.share(bound):.2f} | {far.error:+.2f} ps | "
                         f"`{_cell(far.name)}` |")
    else:
        lines.append("none")

    # CONSTRAINTS
    lines += ["", "## Constraints between grid points", "",
              "Each corner's rows are those of `utsens check-constraints`, which holds the written constraint and "
              "pulse-width tables to the constraint search run directly at the middle of every grid cell, on "
              "every state a pulse width protects at each grid point and at the named points of "
              f"`tests/cases/constraint_points.toml`, within {bound.percent:g}% or {bound.seconds * 1e12:g} ps.",
              "", "| corner | rows | pass | miss | not run | worst share of the bound | where |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        check = checks[corner]
        far = f"{check['share']} | `{_cell(check['where'])}`" if check["share"] else "none | no row ran"
        lines.append(f"| {corner} | {check['rows']} | {check['passed']} | {check['missed']} | {check['skipped']} | "
                     f"{far} |")
    missed = [f"- {corner}: `{line}`" for corner in corners for line in checks[corner]["misses"]]
    if missed:
        lines += ["", "The rows that miss the bound, as printed:", "", *missed]
    else:
        lines += ["", "No row misses the bound at any corner."]

    # MISSES
    lines += ["", "## Misses", "",
              "These are the arcs, pins and constraint groups that `utsens liberty` left out of a library, "
              "each with its measured error or case.", ""]
    misses = [f"- {corner}: {miss}" for corner in corners for miss in runs[corner]["misses"]]
    lines += misses or ["none"]

    # OPEN ITEMS
    lines += ["", "## Open items", ""]
    name, failing = _failing_items(report)
    if word == "OPEN" or (word == "FAIL" and failing and all(reason for *_, reason in failing)):
        own = _own_rows(read_rows(pending), name)
        if word == "FAIL":
            counts = {}
            for check, *_ in failing:
                counts[check] = counts.get(check, 0) + 1
            lines.append(f"A release run fails on any open item, and each of the {len(failing)} items that failed "
                         f"({', '.join(f'{check} {count}' for check, count in counts.items())}) stands under a row "
                         f"of `{pending}`; {report} lists them.")
        elif failing:
            lines += [f"signoff allowed each item below to stand open under a row of `{pending}`.", "",
                      "| check | item | status | text |", "|---|---|---|---|"]
            lines += [f"| {check} | `{_cell(item)}` | {status} | {_cell(text)} |"
                      for check, item, status, text, _ in failing]
        else:
            lines += [f"signoff allowed each item below to stand open under a row of `{pending}`.", "", "none"]
        lines += ["", f"The rows of `{pending}` keyed by {name}:", ""]
        lines += [f"- `{key}` {_cell(reason)}" for key, reason in own] or ["none"]
    else:
        lines.append(f"none, because the verdict is `SIGNOFF {word}`; {report} lists every item.")

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return output
