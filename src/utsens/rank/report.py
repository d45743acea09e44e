from ..characterize.timing import input_edge
from .confirm import compare, discordant, spread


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


def arc_lines(ranked, delays=None):
    """The printed rank of one arc, and the problems against the sweep when one was run."""
    arc = ranked.arc
    count = len(arc.vectors)
    lines = [f"{ranked.cell} {arc.input} -> {arc.output} {arc.sense}, {count} vector{'s' if count != 1 else ''}, "
             f"at {ranked.slew * 1e12:.1f} ps and {ranked.load * 1e15:.2f} fF, Elmore in {ranked.mode} mode"]
    problems = []
    for edge, result in ranked.edges.items():
        # a non-unate arc's input edge follows each vector's sense
        moving = {input_edge(vector, edge) for vector in arc.vectors}
        lines.append(f"  {arc.output} {edge}, {arc.input} "
                     + (moving.pop() if len(moving) == 1 else "rise or fall by each vector's sense"))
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
