import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit
from ..discovery import logic, netlist
from ..discovery.switch import SwitchError
from ..errors import UtsensError
from ..liberty import reader
from ..liberty.header import read_header

SHIFT_POINTS = 0.5          # percentage points between the libraries' shift and the second deck's
CAPACITANCE_SHARE = 0.25    # of the sum over Magic's capacitors

# SHIFT POINT
SHIFT_CELL = "sg13g2_nand4_1"
SHIFT_PIN = "A"
SHIFT_OUTPUT = "Y"
SHIFT_HELD = ("B", "C", "D")    # at the supply, so Y falls as A rises
SHIFT_TABLE = "cell_fall"
NEAR_SLEW = 100e-12
NEAR_LOAD = 20e-15

# PIN CAPACITANCE
CAPACITANCE_CELL = "sg13g2_inv_1"
CAPACITANCE_PIN = "A"
OPPOSITE = ("Y",)               # swings against A, so its capacitor to A counts twice
CAPACITANCES = ("rise_capacitance", "fall_capacitance")

# SECOND DECK
RAMP_START = 50e-12
SETTLE = 3e-9                   # s run after the ramp ends
STEP = 0.5e-12                  # s, maximum step
DECK_TIMEOUT = 300              # s a run


class ExtractedCheckError(UtsensError):
    pass


# LOGIC OF THE TWO NETLISTS

def logic_mapping(derived) -> dict:
    """The derived logic keyed for comparison: each output's function and three-state condition,
    each arc by input, output and timing type with its sense and its side vectors, the storage
    group and the constraints. Both sides use the kit Liberty's pin order, so equal truth tables
    give equal expressions."""
    found = {("function", output): derived.functions[output] for output in derived.outputs}
    for output, condition in derived.three_state.items():
        found[("three_state", output)] = condition
    for arc in (*derived.arcs, *derived.state_arcs, *derived.sequential_arcs):
        key = ("arc", arc.input, arc.output, arc.timing_type)
        if key in found:
            raise ExtractedCheckError(f"{derived.cell}: two arcs {arc.input} -> {arc.output} {arc.timing_type}")
        found[key] = (arc.sense, frozenset((frozenset(vector.side), vector.when) for vector in arc.vectors))
    stored = derived.storage
    if stored is not None:
        found[("storage",)] = (stored.kind, stored.clock, stored.data, stored.clear, stored.preset,
                               stored.clear_preset_var1, stored.clear_preset_var2, stored.clock_pin,
                               tuple(sorted(stored.functions.items())))
    for pin, related, kind in derived.constraints:
        found[("constraint", pin, related, kind)] = frozenset(
            case.edge for case in derived.constraint_cases if case.key == (pin, related, kind))
    return found


def key_label(key) -> str:
    kind, *names = key
    if kind == "arc":
        return f"arc {names[0]} -> {names[1]} {names[2]}"
    if kind == "constraint":
        return f"constraint {names[2]} of {names[0]} on {names[1]}"
    return f"{kind} of {names[0]}" if names else kind


def shown(key, value) -> str:
    if value is None:
        return "none"
    if key[0] == "arc":
        sense, vectors = value
        whens = sorted(when or "(no side input)" for _, when in vectors)
        return f"{sense} at {', '.join(whens)}"
    if key[0] == "constraint":
        return " and ".join(f"{edge}_constraint" for edge in sorted(value))
    if key[0] == "storage":
        return " ".join(str(part) for part in value)
    return repr(value)


def mapping_differences(cell, magic, kit_side) -> list[str]:
    """One line for each key whose value differs, or that only one side holds."""
    lines = []
    for key in sorted(set(magic) | set(kit_side), key=lambda item: tuple(map(str, item))):
        ours, theirs = magic.get(key), kit_side.get(key)
        if ours != theirs:
            lines.append(f"{cell}: {key_label(key)}: Magic's netlist gives {shown(key, ours)}, "
                         f"the kit's netlist gives {shown(key, theirs)}")
    return lines


def discover_problems(cells, extracted_dir, kit_netlist, corner) -> list[str]:
    """Each difference between the logic derived from Magic's netlist of a cell, extracted_dir/CELL.spice,
    and from the kit's netlist, both in the kit Liberty's pin order. A missing Magic netlist is
    a problem, and one that does not parse fails."""
    library = kit.KitLibrary.read(kit.liberty_path(corner))
    kit_subckts = netlist.parse(kit_netlist)
    problems = []
    for cell in cells:
        kit_cell = library.cell(cell)
        if cell not in kit_subckts:
            raise ExtractedCheckError(f"{kit_netlist}: no subckt named {cell}")
        reference = logic.analyse(netlist.in_pin_order(kit_subckts[cell], kit_cell.inputs, kit_cell.outputs))

        path = Path(extracted_dir) / f"{cell}.spice"
        if not path.is_file():
            problems.append(f"{cell}: no Magic netlist at {path}")
            continue
        extracted = netlist.read_cell(path, cell)
        try:
            ordered = netlist.in_pin_order(extracted, kit_cell.inputs, kit_cell.outputs)
        except netlist.NetlistError as error:
            problems.append(f"{cell}: pins: {error}")
            continue
        try:
            derived = logic.analyse(ordered)
        except (logic.LogicError, SwitchError) as error:
            problems.append(f"{cell}: logic: none derives from Magic's netlist ({error})")
            continue
        problems += mapping_differences(cell, logic_mapping(derived), logic_mapping(reference))
    return problems


# DELAY SHIFT

def shift(changed, base) -> float:
    return (changed - base) / base


def shift_agrees(product, second) -> bool:
    """Whether two shifts, as fractions, lie within SHIFT_POINTS percentage points."""
    return abs(product - second) * 100 <= SHIFT_POINTS


def nearest(values, target) -> int:
    """The index of the value nearest the target; a tie goes to the first."""
    return min(range(len(values)), key=lambda index: abs(values[index] - target))


def read_library(path):
    try:
        return kit.KitLibrary.read(Path(path))
    except kit.KitError as error:
        raise ExtractedCheckError(f"{path}: {error}") from None


def default_arc(library, cell, pin, output, table):
    """The arc of the pin to the output without a when, and its table."""
    try:
        kit_cell = library.cell(cell)
    except kit.KitError as error:
        raise ExtractedCheckError(str(error)) from None
    found = [arc for arc in kit_cell.arcs if arc.related_pin == pin and arc.output == output
             and arc.when is None and arc.timing_type == "combinational"]
    if len(found) != 1:
        raise ExtractedCheckError(f"{library.path}: {len(found)} default arcs {pin} -> {output} of {cell}, not one")
    if table not in found[0].tables:
        raise ExtractedCheckError(f"{library.path}: {cell} {pin} -> {output} has no {table} table")
    return found[0]


def table_point(plain, extracted, slew_target=NEAR_SLEW, load_target=NEAR_LOAD):
    """(slew, load, plain delay, extracted delay) at the plain library's grid point nearest the
    targets, which the extracted library's index must hold exactly."""
    edge = kit.EDGE_TABLES[SHIFT_TABLE]
    arcs = [default_arc(library, SHIFT_CELL, SHIFT_PIN, SHIFT_OUTPUT, SHIFT_TABLE) for library in (plain, extracted)]
    slews, loads = arcs[0].grids[edge]
    row, column = nearest(slews, slew_target), nearest(loads, load_target)
    slew, load = slews[row], loads[column]
    other_slews, other_loads = arcs[1].grids[edge]
    if slew not in other_slews or load not in other_loads:
        raise ExtractedCheckError(f"{extracted.path}: the {SHIFT_TABLE} index of {SHIFT_CELL} {SHIFT_PIN} -> "
                                  f"{SHIFT_OUTPUT} lacks slew {slew * 1e12:g} ps or load {load * 1e15:g} fF "
                                  f"of {plain.path}")
    moved = arcs[1].tables[SHIFT_TABLE][other_slews.index(slew)][other_loads.index(load)]
    return slew, load, arcs[0].tables[SHIFT_TABLE][row][column], moved


def thresholds(header):
    return (header.input_threshold_rise, header.output_threshold_fall, header.slew_lower_rise,
            header.slew_upper_rise, header.slew_derate)


def shift_check(plain_lib, extracted_lib, extracted_dir, kit_netlist, corner, folder, show=print):
    """The shift of one sg13g2_nand4_1 cell_fall entry from the plain library to the extracted one,
    against the shift that a second deck of its own gives from the kit's netlist to Magic's at the
    same point. Returns the lines shown and the problem, if the two miss by over SHIFT_POINTS."""
    plain, extracted = read_library(plain_lib), read_library(extracted_lib)
    for library in (plain, extracted):
        voltage = library.header.attributes.get("nom_voltage")
        if voltage is None or abs(float(voltage) - corner.vdd) > 1e-9:
            raise ExtractedCheckError(f"{library.path}: nom_voltage {voltage} is not the supply {corner.vdd:g} V "
                                      f"of corner {corner.name}")
    if thresholds(plain.header) != thresholds(extracted.header):
        raise ExtractedCheckError(f"{extracted_lib}: delay and slew thresholds differ from those of {plain_lib}")
    slew, load, plain_delay, extracted_delay = table_point(plain, extracted)
    product = shift(extracted_delay, plain_delay)

    folder = Path(folder)
    kit_delay = second_delay(kit_netlist, slew, load, corner, plain.header, folder / "kit")
    magic_delay = second_delay(Path(extracted_dir) / f"{SHIFT_CELL}.spice", slew, load, corner, plain.header,
                               folder / "magic")
    second = shift(magic_delay, kit_delay)

    apart = abs(product - second) * 100
    lines = [f"shift point: {SHIFT_CELL} {SHIFT_PIN} rise to {SHIFT_OUTPUT} fall ({SHIFT_TABLE}, "
             f"{' '.join(SHIFT_HELD)} high), slew {slew * 1e12:g} ps and load {load * 1e15:g} fF, nearest "
             f"{NEAR_SLEW * 1e12:g} ps and {NEAR_LOAD * 1e15:g} fF on the grid of {plain_lib}",
             f"libraries: {plain_delay * 1e12:.3f} ps plain, {extracted_delay * 1e12:.3f} ps extracted, "
             f"shift {product:+.2%}",
             f"second deck: {kit_delay * 1e12:.3f} ps on the kit's netlist, {magic_delay * 1e12:.3f} ps on "
             f"Magic's, shift {second:+.2%}",
             f"shifts {apart:.2f} points apart, {SHIFT_POINTS} allowed"]
    for line in lines:
        show(line)
    problems = [] if shift_agrees(product, second) else [
        f"shift check: {SHIFT_CELL} {SHIFT_PIN} to {SHIFT_OUTPUT} {SHIFT_TABLE} at {slew * 1e12:g} ps and "
        f"{load * 1e15:g} fF shifts {product:+.2%} from the plain library to the extracted one and {second:+.2%} "
        f"in the second deck, {apart:.2f} points apart, over the {SHIFT_POINTS} allowed"]
    return lines, problems


# SECOND DECK

def subckt_ports(path, cell):
    """The port order of the cell's .subckt line in the netlist file."""
    found = netlist.read_cell(path, cell)
    wanted = {"VDD", "VSS", SHIFT_PIN, SHIFT_OUTPUT, *SHIFT_HELD}
    if set(found.ports) != wanted:
        raise ExtractedCheckError(f"{found.path}:{found.line}: {cell} has ports {' '.join(found.ports)}, "
                                  f"the second deck drives {' '.join(sorted(wanted))}")
    return found.ports


def second_deck(path, ports, slew, load, corner, header) -> str:
    """A batch deck that includes the netlist file and times A rising to Y falling at one slew
    and load, the other inputs at the supply. Each port's node is named after the port."""
    vdd = corner.vdd
    ramp = slew * header.slew_derate / ((header.slew_upper_rise - header.slew_lower_rise) / 100)
    stop = RAMP_START + ramp + SETTLE
    held = [f"v_{pin.lower()} {pin} 0 dc {vdd:g}" for pin in SHIFT_HELD]
    lines = [f"* second deck {SHIFT_CELL} {SHIFT_PIN} rise to {SHIFT_OUTPUT} fall from {path}, {corner.name}",
             f".lib cornerMOSlv.lib {corner.models_section}",
             f".include {Path(path).resolve()}",
             f".temp {corner.temp:g}",
             "",
             f"vdd_supply VDD 0 {vdd:g}",
             "vss_supply VSS 0 0",
             f"v_{SHIFT_PIN.lower()} {SHIFT_PIN} 0 pwl(0 0 {RAMP_START:.6e} 0 {RAMP_START + ramp:.6e} {vdd:g})",
             *held,
             f"c_load {SHIFT_OUTPUT} 0 {load:.6e}",
             f"xdut {' '.join(ports)} {SHIFT_CELL}",
             "",
             ".control",
             "set num_threads=1",
             f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
             f"meas tran delay trig v({SHIFT_PIN}) val={vdd * header.input_threshold_rise / 100:g} rise=1 "
             f"targ v({SHIFT_OUTPUT}) val={vdd * header.output_threshold_fall / 100:g} fall=1",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def run_deck(deck, folder) -> str:
    """Batch ngspice on the deck in the folder, beside a copy of the kit's start-up file; the
    output is also kept as ngspice.log."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise ExtractedCheckError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.kit_root().parent), PDK=kit.KIT)
    try:
        result = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractedCheckError(f"{folder / 'deck.sp'}: batch ngspice ran over {DECK_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise ExtractedCheckError(f"{folder / 'deck.sp'}: batch ngspice exited with {result.returncode}: "
                                  f"{' '.join(error_lines(output)[-3:]) or 'see ngspice.log'}")
    return output


def error_lines(output):
    return [line.strip() for line in output.splitlines() if re.search(r"(?i)\berror\b|failed", line)]


def measured(output, name, where) -> float:
    """The value of the one measure line of that name; none, two, or a garbled one fails."""
    head = re.compile(rf"\s*{re.escape(name)}\s*=")
    found = [line for line in output.splitlines() if head.match(line)]
    if len(found) != 1:
        said = "; ".join(error_lines(output)) or "nothing"
        raise ExtractedCheckError(f"{where}: {len(found)} lines for measure {name}, so it never crossed "
                                  f"or ran twice (ngspice said {said})")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)(\s+\w+=\s*\S+)*\s*", found[0])
    try:
        value = float(match.group(1)) if match else float("nan")
    except ValueError:
        value = float("nan")
    if not value > 0:
        raise ExtractedCheckError(f"{where}: measure line {found[0].strip()!r} gives no positive delay")
    return value


def second_delay(path, slew, load, corner, header, folder) -> float:
    """The second deck's delay of the cell in the netlist file at one slew and load."""
    deck = second_deck(path, subckt_ports(path, SHIFT_CELL), slew, load, corner, header)
    return measured(run_deck(deck, folder), "delay", Path(folder) / "deck.sp")


# PIN CAPACITANCE

def capacitor_sum(capacitors, pin, opposite=OPPOSITE) -> float:
    """Farads of the capacitors on the pin's net. One to a net that swings the other way counts
    twice, and one to a supply or any other net once."""
    total = 0.0
    for item in capacitors:
        if pin not in (item.first, item.second):
            continue
        other = item.second if item.first == pin else item.first
        total += item.farads * (2 if other in opposite else 1)
    return total


def capacitance_agrees(difference, expected) -> bool:
    return abs(difference - expected) <= CAPACITANCE_SHARE * abs(expected)


def pin_capacitances(path, cell, pin) -> dict[str, float]:
    """Farads of the pin's rise_capacitance and fall_capacitance in the library."""
    try:
        library = reader.read(Path(path))
        unit = read_header(library).capacitance_unit
    except reader.LibertyError as error:
        raise ExtractedCheckError(str(error)) from None
    cells = [group for group in library.children("cell") if group.name == cell]
    pins = [group for group in cells[0].children("pin") if group.name == pin] if len(cells) == 1 else []
    if len(pins) != 1:
        raise ExtractedCheckError(f"{path}: no single pin {pin} of a single cell {cell}")
    found = {}
    for name in CAPACITANCES:
        if name not in pins[0].attributes:
            raise ExtractedCheckError(f"{pins[0].where()}: {cell} pin {pin} has no {name}")
        found[name] = reader.number(pins[0].attributes[name], pins[0], name) * unit
    return found


def capacitance_check(plain_lib, extracted_lib, extracted_dir, show=print):
    """The growth of sg13g2_inv_1 pin A's rise and fall capacitance from the plain library to the
    extracted one, against the sum over Magic's capacitors on net A. Returns the lines shown and
    a problem for each growth that misses the sum by over CAPACITANCE_SHARE of it."""
    path = Path(extracted_dir) / f"{CAPACITANCE_CELL}.spice"
    expected = capacitor_sum(netlist.read_cell(path, CAPACITANCE_CELL).capacitors, CAPACITANCE_PIN)
    # A netlist read without its capacitors would agree with a library that lacks them too
    if not expected > 0:
        raise ExtractedCheckError(f"{path}: no capacitor on net {CAPACITANCE_PIN} of {CAPACITANCE_CELL}")
    plain = pin_capacitances(plain_lib, CAPACITANCE_CELL, CAPACITANCE_PIN)
    extracted = pin_capacitances(extracted_lib, CAPACITANCE_CELL, CAPACITANCE_PIN)
    lines = [f"capacitor sum: {expected * 1e15:.4f} fF on {CAPACITANCE_CELL} net {CAPACITANCE_PIN} in {path}, "
             f"the capacitor to {' and '.join(OPPOSITE)} counted twice"]
    problems = []
    for name in CAPACITANCES:
        difference = extracted[name] - plain[name]
        lines.append(f"{name}: {plain[name] * 1e15:.4f} fF plain, {extracted[name] * 1e15:.4f} fF extracted, "
                     f"{difference * 1e15:+.4f} fF")
        if not capacitance_agrees(difference, expected):
            problems.append(f"capacitance check: {CAPACITANCE_CELL} {CAPACITANCE_PIN} {name} moves "
                            f"{difference * 1e15:+.4f} fF from the plain library to the extracted one, and Magic's "
                            f"capacitors on {CAPACITANCE_PIN} sum to {expected * 1e15:.4f} fF, more than "
                            f"{CAPACITANCE_SHARE:.0%} of it apart")
    for line in lines:
        show(line)
    return lines, problems
