import itertools
import re
from dataclasses import dataclass

from ..errors import UtsensError
from ..kit import KitLibrary, liberty_path
from .netlist import read_cell
from .switch import evaluate

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"
SENSES = (POSITIVE, NEGATIVE, NON_UNATE)


class LogicError(UtsensError):
    pass


@dataclass(frozen=True)
class Vector:
    side: tuple[tuple[str, int], ...]  # side inputs in port order
    sense: str
    when: str
    sdf_cond: str


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    sense: str
    vectors: tuple[Vector, ...]  # binary counting order of the side inputs


@dataclass
class CellLogic:
    cell: str
    inputs: list[str]
    outputs: list[str]
    truth: dict[str, dict[tuple[int, ...], int]]
    functions: dict[str, str]
    arcs: list[Arc]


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
            if level not in (0, 1):
                state = " ".join(f"{name}={bit}" for name, bit in assignment.items()) or "no inputs"
                kind = "conducts to both rails or is unknown" if level == "X" else "conducts to neither rail"
                raise LogicError(f"{subckt.path}:{subckt.line}: {subckt.name} output {output} is {level} "
                                 f"({kind}) at {state}")
            truth[output][row] = level

    functions = {output: minimal_sop(inputs, truth[output]) for output in outputs}
    for output in outputs:
        if not matches(functions[output], inputs, truth[output]):
            raise LogicError(f"{subckt.name}: written function of {output} does not reproduce its truth table")

    arcs = [arc for output in outputs for pin in inputs
            if (arc := derive_arc(inputs, truth[output], pin, output)) is not None]
    return CellLogic(cell=subckt.name, inputs=inputs, outputs=outputs, truth=truth, functions=functions, arcs=arcs)


def matches(expression, inputs, table):
    return all(evaluate_expression(expression, dict(zip(inputs, row))) == level for row, level in table.items())


# ARCS AND VECTORS

def derive_arc(inputs, table, pin, output):
    position = inputs.index(pin)
    side_names = inputs[:position] + inputs[position + 1:]

    vectors = []
    for side in itertools.product((0, 1), repeat=len(side_names)):
        low = table[side[:position] + (0,) + side[position:]]
        high = table[side[:position] + (1,) + side[position:]]
        if low == high:
            continue
        pairs = tuple(zip(side_names, side))
        vectors.append(Vector(
            side=pairs,
            sense=POSITIVE if high == 1 else NEGATIVE,
            when="&".join(name if bit else f"!{name}" for name, bit in pairs),
            sdf_cond=" && ".join(f"{name} == 1'b{bit}" for name, bit in pairs),
        ))
    if not vectors:
        return None

    senses = {vector.sense for vector in vectors}
    sense = senses.pop() if len(senses) == 1 else NON_UNATE
    return Arc(input=pin, output=output, sense=sense, vectors=tuple(vectors))


# MINIMAL SUM OF PRODUCTS

def prime_implicants(minterms):
    """Quine-McCluskey; a term is (bits, mask) with mask bits marking eliminated inputs."""
    current = {(term, 0) for term in minterms}
    primes = set()
    while current:
        merged = set()
        used = set()
        terms = sorted(current)
        for first, second in itertools.combinations(terms, 2):
            if first[1] != second[1]:
                continue
            difference = first[0] ^ second[0]
            if difference and difference & (difference - 1) == 0:
                merged.add((first[0] & ~difference, first[1] | difference))
                used.update((first, second))
        primes.update(current - used)
        current = merged
    return sorted(primes)


def literal_count(count, term):
    return count - bin(term[1]).count("1")


def cover(count, minterms, primes):
    # Exact branch and bound on (terms, literals), with minterm sets held as bit masks.
    reach = {}
    for term in primes:
        bits, mask = term
        reach[term] = sum(1 << minterm for minterm in minterms if (minterm & ~mask) == bits)
    literals = {term: literal_count(count, term) for term in primes}
    options = {}
    neighbours = {}
    for minterm in minterms:
        bit = 1 << minterm
        options[bit] = [term for term in primes if reach[term] & bit]
        neighbours[bit] = 0
        for term in options[bit]:
            neighbours[bit] |= reach[term]
    cheapest = min(literals.values())
    best = [None, None]

    def bound(uncovered):
        # Minterms that share no prime each need a term of their own.
        needed = 0
        while uncovered:
            low = uncovered & -uncovered
            uncovered &= ~neighbours[low]
            needed += 1
        return needed

    def search(uncovered, picked, spent):
        if uncovered == 0:
            cost = (len(picked), spent)
            if best[0] is None or cost < best[0]:
                best[0], best[1] = cost, list(picked)
            return
        if best[0] is not None:
            needed = bound(uncovered)
            if (len(picked) + needed, spent + needed * cheapest) >= best[0]:
                return

        target = None
        remaining = uncovered
        while remaining:
            low = remaining & -remaining
            remaining ^= low
            if target is None or len(options[low]) < len(options[target]):
                target = low
                if len(options[low]) == 1:
                    break
        choices = sorted(options[target], key=lambda term: (-bin(reach[term] & uncovered).count("1"), literals[term]))
        for term in choices:
            picked.append(term)
            search(uncovered & ~reach[term], picked, spent + literals[term])
            picked.pop()

    search(sum(1 << minterm for minterm in minterms), [], 0)
    return best[1]


def minimal_sop(inputs, table):
    count = len(inputs)
    minterms = sorted(int("".join(map(str, row)), 2) if row else 0 for row, level in table.items() if level == 1)
    if not minterms:
        return "0"
    if len(minterms) == 2 ** count:
        return "1"

    terms = cover(count, minterms, prime_implicants(minterms))
    products = []
    for bits, mask in terms:
        literals = []
        for index, name in enumerate(inputs):
            weight = 1 << (count - 1 - index)
            if mask & weight:
                continue
            literals.append((index, 1 if bits & weight else 0, name if bits & weight else f"!{name}"))
        products.append(literals)
    products.sort(key=lambda literals: (len(literals), [(index, bit) for index, bit, _ in literals]))
    return " | ".join("&".join(text for _, _, text in literals) for literals in products)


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


def same_function(expr_a, expr_b, inputs):
    for row in itertools.product((0, 1), repeat=len(inputs)):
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


def diff_against_kit(logic, kit_functions, kit_arcs):
    messages = []

    for output in logic.outputs:
        if output not in kit_functions:
            messages.append(f"{logic.cell}: output {output} has no function in the kit")
        elif not same_function(logic.functions[output], kit_functions[output], logic.inputs):
            messages.append(f"{logic.cell}: function of {output} is {logic.functions[output]!r}, "
                            f"the kit has {kit_functions[output]!r}")
    for output in kit_functions:
        if output not in logic.outputs:
            messages.append(f"{logic.cell}: the kit has a function for {output}, which is not an output here")

    ours = {(arc.input, arc.output): arc.sense for arc in logic.arcs}
    theirs = kit_senses(kit_arcs)
    for key, sense in theirs.items():
        if key not in ours:
            messages.append(f"{logic.cell}: missing arc {key[0]} -> {key[1]} (kit {sense})")
        elif ours[key] != sense:
            messages.append(f"{logic.cell}: arc {key[0]} -> {key[1]} is {ours[key]}, the kit has {sense}")
    for key, sense in ours.items():
        if key not in theirs:
            messages.append(f"{logic.cell}: extra arc {key[0]} -> {key[1]} ({sense}) not in the kit")
    return messages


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
    return "\n".join(lines) + "\n"


def discover(cell, netlist_path, corner):
    """The discover command's lines, and whether the derived cell differs from the kit Liberty."""
    derived = analyse(read_cell(netlist_path, cell))
    library = KitLibrary.read(liberty_path(corner))
    kit_cell = library.cell(cell)
    mismatches = diff_against_kit(derived, kit_cell.functions, kit_cell.default_arcs())
    lines = [format_discover(derived, kit_cell.whens()), *[f"mismatch: {line}" for line in mismatches],
             f"{cell}: {'MISMATCH' if mismatches else 'matches'} the kit Liberty {liberty_path(corner).name}"]
    return lines, bool(mismatches)
