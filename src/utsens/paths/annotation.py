from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..discovery import logic, netlist
from ..files import unwritable
from . import sta
from .design import PathError
from .vectors import sample, schedule, sta_vector, toggling
from .verilog import read_mapped
from .wires import pin_directions, wires, write_spef

SDF_SECONDS = 1e-12     # largest change of a vector path's delay when the SDF is read back
SAMPLE = 256            # vectors timed in each run
SEED = 1
STA_TIMEOUT = 600       # seconds for one OpenSTA run
WIRINGS = ("no wires", "wires")


@dataclass
class AnnotationRun:
    problems: list
    lines: list


def read_design(verilog):
    """The mapped design, the kit's subcircuits and the logic of each cell the design uses, which
    must all be in the kit's SPICE netlist."""
    subckts = netlist.parse(kit.spice_netlist())
    design = read_mapped(verilog)
    cells = sorted({instance.cell for instance in design.instances})
    absent = [cell for cell in cells if cell not in subckts]
    if absent:
        raise PathError(f"{verilog}: {', '.join(absent)} not in the kit SPICE netlist")
    return design, subckts, {cell: logic.analyse(subckts[cell]) for cell in cells}


def check_annotation(liberty, verilog, sdc, tcl, folder, count=SAMPLE, seed=SEED, show=print):
    """Write the SPEF of the mapped design and, without and with it, the SDF that OpenSTA writes
    from the library. A fresh OpenSTA reads each back, and every vector path of a fixed sample
    must keep its delay within SDF_SECONDS, and every COND must be an sdf_cond of the library.
    A warning from any OpenSTA run fails the check. The problems are the bounds missed."""
    liberty, verilog, sdc, tcl, folder = map(Path, (liberty, verilog, sdc, tcl, folder))
    place = unwritable(folder / "paths.spef")
    if place:
        raise PathError(place)
    design, subckts, logics = read_design(verilog)
    slew, load = sta.sdc_values(sdc)
    every = toggling(design, logics)
    chosen = sample(every, count, seed)
    order = schedule(design, logics)
    vectors = [sta_vector(index, vector, design, logics, order) for index, vector in enumerate(chosen)]

    folder.mkdir(parents=True, exist_ok=True)
    star = wires(design, pin_directions(subckts))
    spef = write_spef(folder / "paths.spef", design, star)
    lines = [f"{spef}: {len(star)} nets, {sum(len(wire.loads) for wire in star)} loads, "
             f"{star[0].ohms:g} ohm and {star[0].farads * 1e15:g} fF to each load",
             f"vectors: {len(chosen)} of {len(every)}, a fixed sample with seed {seed}, input transition "
             f"{slew * 1e12:g} ps and output load {load * 1e15:g} fF from {sdc}"]
    problems = []
    for wiring in WIRINGS:
        stem = wiring.replace(" ", "_")
        sdf = folder / f"paths_{stem}.sdf"
        common = dict(liberty=liberty, verilog=verilog, top=design.name, sdc=sdc, vectors=vectors, driver=tcl)
        written = sta.parse_reports(sta.run_sta(
            sta.job(**common, spef=spef if wiring == "wires" else None, write_sdf_to=sdf),
            folder / f"sta_{stem}", STA_TIMEOUT))
        problems += untimed(written, vectors, wiring)

        # OpenSTA would read its own default IOPATHs back onto the when arcs too
        sdf.write_text(sta.condelse_defaults(sdf.read_text()))
        read_back = sta.parse_reports(sta.run_sta(sta.job(**common, sdf=sdf), folder / f"sta_{stem}_sdf",
                                                  STA_TIMEOUT))
        changes, largest, moved = sdf_changes(written, read_back, wiring)
        problems += changes
        conditions = sta.sdf_conditions(sdf.read_text())
        missing = sta.check_sdf_conditions(sdf.read_text(), liberty.read_text())
        problems += [f"{sdf.name}: COND {condition} is no sdf_cond of {liberty.name}" for condition in missing]
        timed = sum(key[0] == "path" and path is not None for key, path in written.items())
        lines.append(f"{wiring}: {sdf} with {len(conditions)} distinct COND, {timed} vector paths move by "
                     f"at most {largest * 1e12:.3f} ps when it is read back, the default paths by "
                     f"{moved * 1e12:.2f} ps (not a bound)")
    for line in lines:
        show(line)
    return AnnotationRun(problems, lines)


def untimed(reports, vectors, wiring):
    """Each toggling output of a vector that OpenSTA left without a path or without a report."""
    problems = []
    for identifier, toggled, edge, sides, outputs, _, _ in vectors:
        for output, _ in outputs:
            key = ("path", identifier, output)
            if key not in reports:
                problems.append(f"{wiring}: OpenSTA printed no report for {toggled} {edge} to {output} "
                                f"(vector {identifier})")
            elif reports[key] is None:
                problems.append(f"{wiring}: OpenSTA finds no path for {toggled} {edge} to {output} under {sides}, "
                                "which toggles the output")
    return problems


def sdf_changes(written, read_back, wiring):
    """Each vector path whose delay moves by more than SDF_SECONDS with the SDF read back, the
    largest move of a vector path and the largest move of a default path, which no bound holds."""
    problems, largest, moved = [], 0.0, 0.0
    for key in sorted(set(written) | set(read_back), key=str):
        path, other = written.get(key), read_back.get(key)
        if key not in written or key not in read_back or (path is None) != (other is None):
            problems.append(f"{wiring}: {key} is timed in only one of the runs without and with the SDF")
        elif path is None:
            continue
        elif key[0] != "path":
            moved = max(moved, abs(path.arrival - other.arrival))
        else:
            change = abs(path.arrival - other.arrival)
            largest = max(largest, change)
            if change > SDF_SECONDS:
                problems.append(f"{wiring}: {key} moves from {path.arrival * 1e12:.3f} ps to "
                                f"{other.arrival * 1e12:.3f} ps with the SDF read back")
    return problems, largest, moved
