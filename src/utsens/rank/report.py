from ..characterize.timing import input_edge
from .confirm import RankError, compare, discordant, spread

PICKS = ("slowest", "fastest")


def _ps(seconds):
    return "-" if seconds is None else f"{seconds * 1e12:.2f}"


def _when(arc, index):
    return arc.vectors[index].when or "(none)"


def calibration_line(calibration):
    parts = []
    for name in ("nmos", "pmos"):
        item = calibration.of(name)
        parts.append(f"{name} {item.rsq / 1e3:.3f} kohm/sq, gate {item.gate * 1e3:.3f} fF/um2, "
                     f"junction {item.junction_area * 1e3:.3f} fF/um2 and {item.junction_perimeter * 1e9:.3f} fF/um")
    return f"calibration {calibration.corner}: " + "; ".join(parts)


def _arc_title(ranked):
    arc = ranked.arc
    count = len(arc.vectors)
    return f"{ranked.cell} {arc.input} -> {arc.output} {arc.sense}, {count} vector{'s' if count != 1 else ''}"


def _edge_title(arc, edge):
    # a non-unate arc's input edge follows each vector's sense
    moving = {input_edge(vector, edge) for vector in arc.vectors}
    return (f"  {arc.output} {edge}, {arc.input} "
            + (moving.pop() if len(moving) == 1 else "rise or fall by each vector's sense"))


def arc_lines(ranked, delays=None):
    """The printed rank of one arc, and the problems against the sweep when one was run."""
    arc = ranked.arc
    lines = [f"{_arc_title(ranked)}, at {ranked.slew * 1e12:.1f} ps and {ranked.load * 1e15:.2f} fF, "
             f"Elmore in {ranked.mode} mode"]
    problems = []
    for edge, result in ranked.edges.items():
        lines.append(_edge_title(arc, edge))
        header = f"    {'vector':<24} {'Elmore ps':>10} {'ngspice ps':>11}"
        if delays is not None:
            header += f" {'sweep ps':>9}"
        lines.append(header)
        for entry in sorted(result.entries, key=lambda item: -item.elmore):
            marks = [word for word, index in (("slowest", result.slowest), ("fastest", result.fastest))
                     if index == entry.index]
            row = f"    {_when(arc, entry.index):<24} {_ps(entry.elmore):>10} {_ps(entry.delay):>11}"
            if delays is not None:
                row += f" {_ps(delays[edge][entry.index]):>9}"
            lines.append(row + ("  " + " ".join(marks) if marks else ""))
        slowest, fastest = result.entry(result.slowest), result.entry(result.fastest)
        lines.append(f"    delay {_ps(slowest.delay)} ps ({_when(arc, slowest.index)}), arc contamination delay "
                     f"{_ps(fastest.delay)} ps ({_when(arc, fastest.index)})")
        for item in result.together:
            lines.append(f"    together {' '.join(item.pins)} from {_when(arc, item.index)}: "
                         f"Elmore {_ps(item.elmore)} ps, ngspice {_ps(item.delay)} ps")
        for reason in result.no_together:
            lines.append(f"    no simultaneous case from {reason}")
        value, item = result.contamination()
        where = (f"{arc.input} alone from {_when(arc, result.fastest)}" if item is None
                 else f"{' '.join(item.pins)} together from {_when(arc, item.index)}")
        lines.append(f"    cell contamination delay {_ps(value)} ps ({where})")
        if delays is not None:
            problems += [f"{ranked.cell} {arc.input}->{arc.output} {problem}"
                         for problem in compare(result, delays[edge])]
    return lines, problems


def sweep_report(rows, calibration, command, run_lines, bound):
    percent, seconds = bound
    lines = [
        "# Rank against the exhaustive sweep",
        "",
        "| run | |",
        "|---|---|",
        f"| command | `{command}` |",
        *[f"| {key} | {value} |" for key, value in run_lines],
        f"| calibration | {calibration_line(calibration)} |",
        "",
        "Each arc is ranked by its Elmore estimate, and the candidates near each extreme are run in ngspice "
        "at the reference point (the middle entry of the slew index and of the load index with its added "
        "loads). The sweep runs every vector there. A pick agrees when its ngspice delay equals the sweep's "
        "extreme, so an exact tie counts as the same extreme.",
        "",
        "| cell | arc | edge | vectors | run by rank | slowest | fastest | spread (ps) | spread over bound | "
        "Elmore order against ngspice |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    ranked_runs = together_runs = swept_runs = 0
    differ, unusable, disordered = [], [], []
    for ranked, delays in rows:
        arc = ranked.arc
        for edge, result in ranked.edges.items():
            sweep = delays[edge]
            problems = compare(result, sweep)
            differ += [f"{ranked.cell} {arc.input}->{arc.output} {problem}" for problem in problems]
            run = sum(1 for entry in result.entries if entry.delay is not None)
            ranked_runs += run
            together_runs += len(result.together)
            swept_runs += len(sweep)
            width, slowest, fastest = spread(sweep)
            allowed = max(percent / 100 * sweep[slowest], seconds)
            share = width / allowed
            name = f"{ranked.cell} {arc.input}->{arc.output} {edge}"
            if share <= 1:
                unusable.append(f"{name}: spread {width * 1e12:.2f} ps, {share:.2f} of the bound")
            against, level = discordant(result, sweep)
            if against or level:
                disordered.append(f"{name}: " + ", ".join(
                    [f"{_when(arc, a)} against {_when(arc, b)}" for a, b in against]
                    + [f"{_when(arc, a)} level with {_when(arc, b)}" for a, b in level]))
            order = "agrees" if not (against or level) else f"{len(against)} against, {len(level)} level"
            slow_mark = "agrees" if not any(p.startswith(f"{edge} slowest") for p in problems) else "DIFFERS"
            fast_mark = "agrees" if not any(p.startswith(f"{edge} fastest") for p in problems) else "DIFFERS"
            lines.append(f"| {ranked.cell} | {arc.input}->{arc.output} | {edge} | {len(sweep)} | {run} | "
                         f"{_when(arc, result.slowest)} {slow_mark} | {_when(arc, result.fastest)} {fast_mark} | "
                         f"{width * 1e12:.2f} | {share:.2f} | {order} |")
    lines += [
        "",
        f"Rank ran {ranked_runs} candidate vectors in ngspice where the sweep ran {swept_runs}, and "
        f"{together_runs} simultaneous cases besides. With at least two candidates for each extreme, an "
        "arc of four vectors or fewer is run whole.",
        "",
        "## Picks that differ from the sweep",
        "",
        *([f"- {line}" for line in differ] or ["None."]),
        "",
        "## Elmore order against ngspice",
        "",
        "Pairs of vectors that the Elmore estimate orders the other way from ngspice (against), or gives "
        "the same estimate where ngspice differs (level).",
        "",
        *([f"- {line}" for line in disordered] or ["None."]),
        "",
        "## Not usable for the first_vector fault",
        "",
        f"An arc and edge whose spread between vectors is within the bound ({percent:g}% of the slowest "
        f"or {seconds * 1e12:g} ps, whichever is larger) cannot show a wrong vector pick, so the fault is "
        "not planted there.",
        "",
        *([f"- {line}" for line in unusable] or ["None."]),
    ]
    return "\n".join(lines) + "\n"


# CORNERS

def _key(ranked, edge):
    return ranked.cell, f"{ranked.arc.input}->{ranked.arc.output}", edge


def _picks(rows):
    """{corner: {(cell, arc, edge): (slowest, fastest)}} of rows, each {corner: (ranked, delays)}."""
    picks = {}
    for results in rows:
        for name, (ranked, _) in results.items():
            for edge, result in ranked.edges.items():
                picks.setdefault(name, {})[_key(ranked, edge)] = (result.slowest, result.fastest)
    return picks


def corner_differences(picks):
    """The keys whose slowest or fastest vector is not the same at every corner, each with the
    words of the picks that differ. picks is {corner: {(cell, arc, edge): (slowest, fastest)}}.
    A key that some corner lacks is an error, never a match."""
    keys = dict.fromkeys(key for found in picks.values() for key in found)
    differences = {}
    for key in keys:
        missing = [name for name, found in picks.items() if key not in found]
        if missing:
            raise RankError(f"{' '.join(key)}: no result at {', '.join(missing)}")
        words = tuple(word for place, word in enumerate(PICKS)
                      if len({found[key][place] for found in picks.values()}) > 1)
        if words:
            differences[key] = words
    return differences


def _delay_at(ranked, delays, edge, index):
    # the sweep holds every vector, the rank only its candidates
    if delays is not None:
        return delays[edge][index]
    return ranked.edges[edge].entry(index).delay


def _pick(result, word):
    return result.slowest if word == "slowest" else result.fastest


def _picked(results, edge, word):
    """{vector index: corners that pick it} for one pick of one edge."""
    picked = {}
    for name, (ranked, _) in results.items():
        picked.setdefault(_pick(ranked.edges[edge], word), []).append(name)
    return picked


def _by_key(rows):
    found = {}
    for results in rows:
        ranked = next(iter(results.values()))[0]
        for edge in ranked.edges:
            found[_key(ranked, edge)] = results
    return found


def corner_lines(results):
    """The picks of one arc at each corner, {corner: (ranked, delays)}, marked where they differ
    between corners, and the problems against the sweep when one was run."""
    first = next(iter(results.values()))[0]
    arc = first.arc
    swept = all(delays is not None for _, delays in results.values())
    differences = corner_differences(_picks([results]))
    lines = [f"{_arc_title(first)}, Elmore in {first.mode} mode"]
    problems = []
    for edge in first.edges:
        lines.append(_edge_title(arc, edge))
        header = (f"    {'corner':<6} {'slew ps':>8} {'load fF':>8}  {'slowest':<24} {'ps':>8}  "
                  f"{'fastest':<24} {'ps':>8}")
        lines.append(header + ("  sweep" if swept else ""))
        for name, (ranked, delays) in results.items():
            result = ranked.edges[edge]
            slowest, fastest = result.entry(result.slowest), result.entry(result.fastest)
            row = (f"    {name:<6} {ranked.slew * 1e12:>8.1f} {ranked.load * 1e15:>8.2f}  "
                   f"{_when(arc, slowest.index):<24} {_ps(slowest.delay):>8}  "
                   f"{_when(arc, fastest.index):<24} {_ps(fastest.delay):>8}")
            if swept:
                found = compare(result, delays[edge])
                row += "  " + ("DIFFERS" if found else "agrees")
                problems += [f"{name} {ranked.cell} {arc.input}->{arc.output} {problem}" for problem in found]
            lines.append(row)

        # vectors picked at some corner, with their delay at each
        for word in differences.get(_key(first, edge), ()):
            lines.append(f"    {word} differs between corners")
            lines.append(f"      {'vector':<24}" + "".join(f" {name + ' ps':>9}" for name in results))
            for index, names in _picked(results, edge, word).items():
                columns = "".join(f" {_ps(_delay_at(ranked, delays, edge, index)):>9}"
                                  for ranked, delays in results.values())
                lines.append(f"      {_when(arc, index):<24}{columns}  {word} at {', '.join(names)}")
    return lines, problems


def difference_lines(rows):
    """A count of the arc edges whose picks differ between corners, then a line for each such
    pick with the vector and its delay at every corner."""
    differences = corner_differences(_picks(rows))
    by_key = _by_key(rows)
    corners = list(rows[0]) if rows else []
    lines = [f"corners {', '.join(corners)}: picks differ on {len(differences)} of {len(by_key)} arc edges"]
    for key, words in differences.items():
        for word in words:
            picks = []
            for name, (ranked, _) in by_key[key].items():
                result = ranked.edges[key[2]]
                entry = result.entry(_pick(result, word))
                picks.append(f"{name} {_when(ranked.arc, entry.index)} {_ps(entry.delay)} ps")
            lines.append(f"  {' '.join(key)} {word}: " + ", ".join(picks))
    return lines


def corner_report(rows, calibrations, command, run_lines):
    corners = list(calibrations)
    lines = [
        "# Rank across corners",
        "",
        "| run | |",
        "|---|---|",
        f"| command | `{command}` |",
        *[f"| {key} | {value} |" for key, value in run_lines],
        *[f"| calibration {name} | {calibration_line(calibration)} |" for name, calibration in calibrations.items()],
        "",
        "We rank every arc at each corner as a single-corner rank does, at the corner's reference point (the "
        "middle entry of the slew index and of the load index with its added loads, read from the corner's "
        "kit Liberty) and with the corner's Elmore calibration. The sweep runs every vector at every corner. "
        "A pick that is not the sweep's extreme at its corner is marked (not the sweep's), and the picks "
        "differ between corners when any corner confirms another vector than the rest. Delays are ngspice "
        "delays in ps.",
        "",
        "| cell | arc | edge | " + " | ".join(f"{name} {word}" for name in corners for word in PICKS)
        + " | between corners |",
        "|---|---|---|" + "---|" * (2 * len(corners)) + "---|",
    ]
    differences = corner_differences(_picks(rows))
    differ = []
    for results in rows:
        first = next(iter(results.values()))[0]
        arc = first.arc
        for edge in first.edges:
            columns = []
            for name, (ranked, delays) in results.items():
                result = ranked.edges[edge]
                problems = compare(result, delays[edge])
                differ += [f"{name} {ranked.cell} {arc.input}->{arc.output} {problem}" for problem in problems]
                for word in PICKS:
                    entry = result.entry(_pick(result, word))
                    missed = any(problem.startswith(f"{edge} {word}") for problem in problems)
                    mark = " (not the sweep's)" if missed else ""
                    columns.append(f"{_when(arc, entry.index)} {_ps(entry.delay)}{mark}")
            words = differences.get(_key(first, edge), ())
            between = "same"
            if words:
                between = " and ".join(words) + (" differ" if len(words) > 1 else " differs")
            lines.append(f"| {first.cell} | {arc.input}->{arc.output} | {edge} | " + " | ".join(columns)
                         + f" | {between} |")

    # vectors picked at some corner, with their sweep delay at each
    by_key = _by_key(rows)
    moved = []
    for key, words in differences.items():
        results = by_key[key]
        arc = next(iter(results.values()))[0].arc
        for word in words:
            for index, names in _picked(results, key[2], word).items():
                columns = " | ".join(_ps(sweep[key[2]][index]) for _, sweep in results.values())
                moved.append(f"| {' | '.join(key)} | {word} | {_when(arc, index)} | {columns} | "
                             f"{', '.join(names)} |")
    lines += [
        "",
        "## Picks that differ between corners",
        "",
    ]
    if moved:
        lines += [
            "Each vector that some corner picks is given with its sweep delay (ps) at every corner.",
            "",
            "| cell | arc | edge | pick | vector | " + " | ".join(corners) + " | picked at |",
            "|---|---|---|---|---|" + "---|" * len(corners) + "---|",
            *moved,
        ]
    else:
        lines.append("None.")
    lines += [
        "",
        "## Picks that differ from the sweep",
        "",
        *([f"- {line}" for line in differ] or ["None."]),
    ]
    return "\n".join(lines) + "\n"
