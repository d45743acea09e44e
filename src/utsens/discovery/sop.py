"""The minimal sum of products of a truth table, by Quine-McCluskey and an exact cover."""
import itertools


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


def minimal_sop(inputs, table, dont_care=()):
    """The table's rows at 1, with the dont_care rows free to take either value."""
    count = len(inputs)

    def number(row):
        return int("".join(map(str, row)), 2) if row else 0

    minterms = sorted(number(row) for row, level in table.items() if level == 1)
    free = sorted(number(row) for row in dont_care)
    if not minterms:
        return "0"
    if len(minterms) + len(free) == 2 ** count:
        return "1"

    terms = cover(count, minterms, prime_implicants(minterms + free))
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
