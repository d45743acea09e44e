import itertools
import re
from dataclasses import dataclass, field

from ..errors import UtsensError
from ..kit import KitLibrary, liberty_path
from ..liberty.header import STORAGE_KEYS
from . import storage
from .arcs import DISABLE, ENABLE, FLOATING, NEGATIVE, NON_UNATE, POSITIVE, SENSES, Arc, arc_sense, state_vector
from .netlist import in_pin_order, read_cell
from .sop import minimal_sop
from .switch import SwitchError, evaluate


class LogicError(UtsensError):
    pass


@dataclass
class CellLogic:
    cell: str
    inputs: list[str]
    outputs: list[str]
    truth: dict[str, dict[tuple[int, ...], int | str]]   # a three-state output holds Z where it floats
    functions: dict[str, str]                            # of the driven states
    arcs: list[Arc]                                      # combinational
    three_state: dict[str, str] = field(default_factory=dict)   # output -> the condition that floats it
    state_arcs: list[Arc] = field(default_factory=list)         # three-state enable and disable
    storage: object = None                                       # a sequential cell's ff or latch
    sequential_arcs: list[Arc] = field(default_factory=list)    # edge, clear and preset arcs
    constraints: frozenset = frozenset()                         # (pin, related pin, timing_type)
    constraint_cases: tuple = ()                                 # a storage.ConstraintCase a table


# TRUTH TABLE

def analyse(subckt):
    inputs = list(subckt.inputs)
    outputs = list(subckt.outputs)
    if not outputs:
        raise LogicError(f"{subckt.path}:{subckt.line}: {subckt.name} has no output")

    truth = {output: {} for output in outputs}
    for row in itertools.product((0, 1), repeat=len(inputs)):
        assignment = dict(zip(inputs, row))
        values = evaluate(subckt, assignment)
        for output in outputs:
            level = values[output]
            if level not in (0, 1, FLOATING):
                problem = level_problem(subckt, output, level, assignment)
                if not storage.loop_nodes(subckt):
                    raise LogicError(problem)
                # An output that no single vector decides may still be stored: walk the loops
                try:
                    return analyse_sequential(subckt)
                except (storage.StorageError, SwitchError) as error:
                    raise LogicError(f"{problem}, and as a sequential cell: {error}") from None
            truth[output][row] = level

    functions, three_state = {}, {}
    for output in outputs:
        table = truth[output]
        floating = [row for row, level in table.items() if level == FLOATING]
        driven = {row: level for row, level in table.items() if level != FLOATING}
        if floating:
            condition = {row: int(level == FLOATING) for row, level in table.items()}
            problem = not driven or (support(inputs, condition) & support(inputs, driven))
            if problem:
                # Floating states that also decide the driven value are a broken cell, not a three-state output
                raise LogicError(level_problem(subckt, output, FLOATING, dict(zip(inputs, floating[0]))))
            three_state[output] = minimal_sop(inputs, condition)
        functions[output] = minimal_sop(inputs, driven, dont_care=floating)
        if not matches(functions[output], inputs, driven):
            raise LogicError(f"{subckt.name}: written function of {output} does not reproduce its truth table")

    arcs = [arc for output in outputs for pin in inputs
            if (arc := derive_arc(inputs, truth[output], pin, output)) is not None]
    state_arcs = [arc for output in three_state for pin in inputs for kind in (ENABLE, DISABLE)
                  if (arc := derive_state_arc(inputs, truth[output], pin, output, kind)) is not None]
    return CellLogic(cell=subckt.name, inputs=inputs, outputs=outputs, truth=truth, functions=functions,
                     arcs=arcs, three_state=three_state, state_arcs=state_arcs)


def analyse_sequential(subckt):
    """A cell with loops whose outputs no single vector decides: its storage from sequences, the
    outputs' functions of IQ and IQN, the edge, clear and preset arcs, the combinational arcs
    through an open latch, and the constraint arcs."""
    found = storage.derive(subckt)
    cases = storage.constraint_cases(subckt, found)
    inputs, outputs = list(subckt.inputs), list(subckt.outputs)
    arcs = []
    if found.kind == "latch":
        for output in outputs:
            table = storage.transparent_table(subckt, found, output)
            arcs += [arc for pin in inputs if pin != found.clock_pin and pin not in found.async_pins
                     if (arc := derive_arc(inputs, table, pin, output)) is not None]
    return CellLogic(cell=subckt.name, inputs=inputs, outputs=outputs, truth={}, functions=dict(found.functions),
                     arcs=arcs, storage=found, sequential_arcs=storage.delay_arcs(subckt, found),
                     constraints=frozenset(case.key for case in cases), constraint_cases=cases)


def level_problem(subckt, output, level, assignment):
    state = " ".join(f"{name}={bit}" for name, bit in assignment.items()) or "no inputs"
    kind = "conducts to neither rail" if level == FLOATING else "conducts to both rails or is unknown"
    return f"{subckt.path}:{subckt.line}: {subckt.name} output {output} is {level} ({kind}) at {state}"


def support(inputs, table):
    """The inputs that change the table's value between two of its rows."""
    found = set()
    for row, level in table.items():
        for position, name in enumerate(inputs):
            other = row[:position] + (1 - row[position],) + row[position + 1:]
            if other in table and table[other] != level:
                found.add(name)
    return found


def matches(expression, inputs, table):
    return all(evaluate_expression(expression, dict(zip(inputs, row))) == level for row, level in table.items())


# ARCS AND VECTORS

def pin_flips(inputs, table, pin):
    """(side state, output with the pin low, output with it high) for each state of the other
    inputs, in binary counting order."""
    position = inputs.index(pin)
    side_names = inputs[:position] + inputs[position + 1:]
    for side in itertools.product((0, 1), repeat=len(side_names)):
        low = table[side[:position] + (0,) + side[position:]]
        high = table[side[:position] + (1,) + side[position:]]
        yield tuple(zip(side_names, side)), low, high


def derive_arc(inputs, table, pin, output):
    vectors = [state_vector(pairs, POSITIVE if high == 1 else NEGATIVE)
               for pairs, low, high in pin_flips(inputs, table, pin)
               if low != high and FLOATING not in (low, high)]
    if not vectors:
        return None
    return Arc(input=pin, output=output, sense=arc_sense(vectors), vectors=tuple(vectors))


def derive_state_arc(inputs, table, pin, output, kind):
    """The pin's three-state enable or disable arc: each side state in which the pin's edge
    takes the output from floating to driven (enable) or back (disable). The state's edge is
    the driven level's: rise for 1 when enabled, and Liberty's cell_rise of a disable is 0 to Z,
    so rise for 0 when disabled. The sense is that of the pin's edge, positive when it rises."""
    vectors = []
    for pairs, low, high in pin_flips(inputs, table, pin):
        if (low == FLOATING) == (high == FLOATING):
            continue
        driven, rises_to_float = (low, True) if high == FLOATING else (high, False)
        pin_rises = rises_to_float if kind == DISABLE else not rises_to_float
        if kind == ENABLE:
            edge = "rise" if driven == 1 else "fall"
        else:
            edge = "rise" if driven == 0 else "fall"
        vectors.append(state_vector(pairs, POSITIVE if pin_rises else NEGATIVE, edge, "rise" if pin_rises else "fall"))
    if not vectors:
        return None
    return Arc(input=pin, output=output, sense=arc_sense(vectors), vectors=tuple(vectors), timing_type=kind)


# LIBERTY EXPRESSIONS

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'^*&+|()]))")


def tokens(expression):
    found = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read {expression!r} at column {position + 1}")
        name, constant, operator = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        else:
            found.append(("operator", operator))
        position = match.end()
    return found


class Reader:
    # Liberty precedence: inversion, then XOR, then AND, then OR, each left to right.

    def __init__(self, expression, values):
        self.expression = expression
        self.items = tokens(expression)
        self.position = 0
        self.values = values

    def fail(self, what):
        raise LogicError(f"{what} in {self.expression!r} at token {self.position + 1}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self, text):
        if self.peek() == ("operator", text):
            self.position += 1
            return True
        return False

    def whole(self):
        if not self.items:
            self.fail("empty expression")
        result = self.disjunction()
        if self.position != len(self.items):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return result

    def disjunction(self):
        result = self.conjunction()
        while self.take("+") or self.take("|"):
            result |= self.conjunction()
        return result

    def conjunction(self):
        result = self.exclusive()
        while True:
            kind, text = self.peek()
            if self.take("*") or self.take("&"):
                result &= self.exclusive()
            elif kind in ("name", "constant") or (kind == "operator" and text in "!("):
                result &= self.exclusive()
            else:
                return result

    def exclusive(self):
        result = self.unary()
        while self.take("^"):
            result ^= self.unary()
        return result

    def unary(self):
        if self.take("!"):
            return 1 - self.unary()
        result = self.primary()
        while self.take("'"):
            result = 1 - result
        return result

    def primary(self):
        kind, text = self.peek()
        if kind == "name":
            self.position += 1
            if text not in self.values:
                self.fail(f"no value for {text}")
            level = self.values[text]
            if level not in (0, 1) or isinstance(level, bool):
                self.fail(f"{text} is {level!r}, not 0 or 1")
            return int(level)
        if kind == "constant":
            self.position += 1
            return text
        if self.take("("):
            result = self.disjunction()
            if not self.take(")"):
                self.fail("missing ')'")
            return result
        self.fail("expected a name, 0, 1 or '('" if kind else "expression ends early")


def evaluate_expression(expr, values):
    return Reader(expr, values).whole()


def same_function(expr_a, expr_b, inputs, rows=None):
    """Whether the two agree on every row, or on the given rows only."""
    for row in itertools.product((0, 1), repeat=len(inputs)) if rows is None else rows:
        values = dict(zip(inputs, row))
        if evaluate_expression(expr_a, values) != evaluate_expression(expr_b, values):
            return False
    return True


# KIT COMPARISON

def kit_senses(kit_arcs):
    # The kit may give a non-unate default arc beside per-when unate twins; the default decides.
    grouped = {}
    for pin, output, sense in kit_arcs:
        if sense not in SENSES:
            raise LogicError(f"kit arc {pin} -> {output} has unknown timing_sense {sense!r}")
        grouped.setdefault((pin, output), set()).add(sense)
    return {key: senses.pop() if len(senses) == 1 else NON_UNATE for key, senses in grouped.items()}


def diff_against_kit(logic, kit_functions, kit_arcs, kit_three_state=None, kit_state_arcs=()):
    """kit_three_state maps each three-state output to its kit condition; kit_state_arcs holds
    (pin, output, timing_type, sense) of the kit's enable and disable groups."""
    kit_three_state = kit_three_state or {}
    messages = []

    for output in logic.outputs:
        if output not in kit_functions:
            messages.append(f"{logic.cell}: output {output} has no function in the kit")
        elif logic.storage is not None:
            if plain(logic.functions[output]) != plain(kit_functions[output]):
                messages.append(f"{logic.cell}: function of {output} is {logic.functions[output]!r}, "
                                f"the kit has {kit_functions[output]!r}")
        elif not same_function(logic.functions[output], kit_functions[output], logic.inputs,
                               driven_rows(logic, output)):
            messages.append(f"{logic.cell}: function of {output} is {logic.functions[output]!r}, "
                            f"the kit has {kit_functions[output]!r}")
    for output in kit_functions:
        if output not in logic.outputs:
            messages.append(f"{logic.cell}: the kit has a function for {output}, which is not an output here")

    for output in sorted(set(logic.three_state) | set(kit_three_state)):
        ours, theirs = logic.three_state.get(output), kit_three_state.get(output)
        if theirs is None:
            messages.append(f"{logic.cell}: output {output} floats when {ours}, and the kit has no three_state")
        elif ours is None:
            messages.append(f"{logic.cell}: the kit gives {output} three_state {theirs!r}, and it never floats here")
        elif not same_function(ours, theirs, logic.inputs):
            messages.append(f"{logic.cell}: three_state of {output} is {ours!r}, the kit has {theirs!r}")

    ours = {(arc.input, arc.output): arc.sense for arc in logic.arcs}
    theirs = kit_senses(kit_arcs)
    messages += arc_messages(logic.cell, ours, theirs)
    ours = {(arc.input, arc.output, arc.timing_type): arc.sense for arc in logic.state_arcs}
    theirs = kit_senses(((pin, (output, kind), sense) for pin, output, kind, sense in kit_state_arcs))
    theirs = {(pin, output, kind): sense for (pin, (output, kind)), sense in theirs.items()}
    messages += arc_messages(logic.cell, ours, theirs)
    return messages


def plain(expression):
    """An expression without spaces or outer parentheses, to compare names such as IQ."""
    text = expression.replace(" ", "")
    while text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    return text


def storage_messages(logic, kit_cell):
    """The derived storage group, clock pins, edge, clear and preset arcs and constraint arcs
    against the kit's."""
    cell, ours, theirs = logic.cell, logic.storage, kit_cell.storage
    if ours is None and not theirs:
        return []
    if ours is None:
        return [f"{cell}: the kit has a {theirs['kind']} group, and the derived cell stores nothing"]
    if not theirs:
        return [f"{cell}: the derived cell is a {ours.kind}, and the kit has no storage group"]
    if ours.kind != theirs["kind"]:
        return [f"{cell}: the derived cell is a {ours.kind}, the kit has a {theirs['kind']}"]

    clock_key, data_key = STORAGE_KEYS[ours.kind]
    messages = []
    for key, mine in ((clock_key, ours.clock), (data_key, ours.data), ("clear", ours.clear), ("preset", ours.preset)):
        kit_value = theirs.get(key)
        if mine is None or kit_value is None:
            if (mine is None) != (kit_value is None):
                messages.append(f"{cell}: {key} is {mine!r}, the kit has {kit_value!r}")
        elif not same_function(mine, kit_value, logic.inputs):
            messages.append(f"{cell}: {key} is {mine!r}, the kit has {kit_value!r}")
    for key, mine in (("clear_preset_var1", ours.clear_preset_var1), ("clear_preset_var2", ours.clear_preset_var2)):
        if mine != theirs.get(key):
            messages.append(f"{cell}: {key} is {mine!r}, the kit has {theirs.get(key)!r}")
    if (ours.clock_pin,) != tuple(kit_cell.clocks):
        messages.append(f"{cell}: the clock pin is {ours.clock_pin}, the kit marks {', '.join(kit_cell.clocks) or 'none'}")

    mine = {(arc.input, arc.output, arc.timing_type): arc.sense for arc in logic.sequential_arcs}
    kit_arcs = {(pin, output, kind): sense for pin, output, kind, sense in kit_cell.sequential_arcs()}
    messages += arc_messages(cell, mine, kit_arcs)
    for pin, related, kind in sorted(kit_cell.constraints - logic.constraints):
        messages.append(f"{cell}: missing constraint {kind} of {pin} on {related}")
    for pin, related, kind in sorted(logic.constraints - kit_cell.constraints):
        messages.append(f"{cell}: extra constraint {kind} of {pin} on {related} not in the kit")

    # each constraint's tables: the constrained pin's edges, or a pulse's level
    mine = {(*case.key, case.edge) for case in logic.constraint_cases}
    theirs = {(group.pin, group.related_pin, group.timing_type, edge)
              for group in kit_cell.constraint_tables for edge in group.grids}
    both = logic.constraints & kit_cell.constraints
    for pin, related, kind, edge in sorted((theirs - mine) | (mine - theirs)):
        if (pin, related, kind) in both:
            side = "the kit has" if (pin, related, kind, edge) in theirs else "the kit lacks"
            messages.append(f"{cell}: {kind} of {pin} on {related}: {side} a {edge}_constraint table")
    return messages


def arc_messages(cell, ours, theirs):
    def name(key):
        return f"{key[0]} -> {key[1]}" + (f" {key[2]}" if len(key) > 2 else "")

    messages = []
    for key, sense in sorted(theirs.items()):
        if key not in ours:
            messages.append(f"{cell}: missing arc {name(key)} (kit {sense})")
        elif ours[key] != sense:
            messages.append(f"{cell}: arc {name(key)} is {ours[key]}, the kit has {sense}")
    for key, sense in ours.items():
        if key not in theirs:
            messages.append(f"{cell}: extra arc {name(key)} ({sense}) not in the kit")
    return messages


def driven_rows(logic, output):
    return [row for row, level in logic.truth[output].items() if level != FLOATING]


# DISCOVER REPORT

def listed(vector, kit_list, inputs):
    if not vector.side:
        return True
    return any(same_function(vector.when, when, inputs) for when in kit_list)


def format_discover(logic, kit_whens=None):
    lines = [f"cell {logic.cell}",
             f"inputs {' '.join(logic.inputs)}",
             f"outputs {' '.join(logic.outputs)}"]
    for output in logic.outputs:
        lines.append(f"function {output} = {logic.functions[output]}")
        if output in logic.three_state:
            lines.append(f"three_state {output} = {logic.three_state[output]}")

    total = sum(len(arc.vectors) for arc in logic.arcs)
    lines.append(f"arcs {len(logic.arcs)}, vectors {total}")
    for arc in logic.arcs:
        lines.append("")
        lines.append(f"arc {arc.input} -> {arc.output} {arc.sense}, {len(arc.vectors)} "
                     f"vector{'s' if len(arc.vectors) != 1 else ''}")
        for vector in arc.vectors:
            lines.append(f"  when {vector.when or '(none)'} {vector.sense}")

        if kit_whens is not None:
            kit_list = kit_whens.get((arc.input, arc.output), [])
            lacking = [vector.when for vector in arc.vectors if not listed(vector, kit_list, logic.inputs)]
            if lacking:
                lines.append(f"  kit when list lacks {len(lacking)} of {len(arc.vectors)}: {', '.join(lacking)}")
            else:
                lines.append("  kit when list has every vector")
    for arc in (*logic.state_arcs, *logic.sequential_arcs):
        lines.append("")
        lines.append(f"arc {arc.input} -> {arc.output} {arc.timing_type} {arc.sense}, "
                     + ", ".join(f"{vector.edge} at {vector.when or '(no side input)'}" for vector in arc.vectors))
    found = logic.storage
    if found is not None:
        clock_key, data_key = STORAGE_KEYS[found.kind]
        lines += ["", f"{found.kind} (IQ, IQN): {clock_key} {found.clock}, {data_key} {found.data}"
                  + (f", clear {found.clear}" if found.clear else "") + (f", preset {found.preset}" if found.preset else "")
                  + (f", clear_preset_var1 {found.clear_preset_var1}, clear_preset_var2 {found.clear_preset_var2}"
                     if found.clear_preset_var1 else ""),
                  f"loop nodes {' '.join(found.loop_nodes)}"]
        for pin, related, kind in sorted(logic.constraints):
            edges = [case.edge for case in logic.constraint_cases if case.key == (pin, related, kind)]
            lines.append(f"constraint {kind} of {pin} on {related}, "
                         + " and ".join(f"{edge}_constraint" for edge in sorted(edges)))
    return "\n".join(lines) + "\n"


def discover(cell, netlist_path, corner):
    """The discover command's lines, and whether the derived cell differs from the kit Liberty."""
    library = KitLibrary.read(liberty_path(corner))
    kit_cell = library.cell(cell)
    # the kit Liberty's pin order, whatever order the netlist's ports come in
    derived = analyse(in_pin_order(read_cell(netlist_path, cell), kit_cell.inputs, kit_cell.outputs))
    mismatches = diff_against_kit(derived, kit_cell.functions, kit_cell.default_arcs(), kit_cell.three_state,
                                  kit_cell.state_arcs()) + storage_messages(derived, kit_cell)
    lines = [format_discover(derived, kit_cell.whens()), *[f"mismatch: {line}" for line in mismatches],
             f"{cell}: {'MISMATCH' if mismatches else 'matches'} the kit Liberty {liberty_path(corner).name}"]
    return lines, bool(mismatches)
