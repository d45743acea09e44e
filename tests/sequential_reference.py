import functools
import string
from pathlib import Path

from batch_ngspice import SimulationError, corner_fields, pdk_root, read_measures, run

DECK = Path(__file__).parent / "cases" / "sequential" / "clock_in.sp"

# EVENTS
FAST = 10e-12  # ramp of every edge before the timed one
GAP = 2e-9  # settling after each event
SETTLE = 4e-9  # after the end of the timed ramp
AHEAD = 10e-12  # stored value is read this long before the timed edge
STORED_LIMIT = 0.1  # of the supply

# ngspice takes one maximum step for the whole analysis, so the 0.5 ps limit also covers
# the preparation cycle. It puts about 60 points on the fastest timed ramp (31 ps), and
# halving it moves the delay by far less than 0.1%.
STEP = 0.5e-12


# CLOCK TO Q
def clock_in_deck(slew: float, load: float, edge: str, corner: str = "tt", step: float = STEP) -> str:
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    fields = corner_fields(corner)
    vdd = fields["vdd"]

    # rise loads a 1 over a stored 0
    old, new = (0, vdd) if edge == "rise" else (vdd, 0)
    low, high = 0.2 * vdd, 0.8 * vdd
    levels = (low, high) if edge == "rise" else (high, low)

    edge_start = 6 * GAP
    edge_end = edge_start + slew / 0.6
    times = {
        "release": GAP, "old_d": 2 * GAP, "first_rise": 3 * GAP, "first_fall": 4 * GAP,
        "new_d": 5 * GAP, "edge_start": edge_start,
    }
    times.update({f"{name}_end": time + FAST for name, time in list(times.items()) if name != "edge_start"})
    times.update(edge_end=edge_end, check=edge_start - AHEAD, stop=edge_end + SETTLE, step=step)

    template = string.Template(DECK.read_text())
    return template.substitute(
        pdk_root=pdk_root(), direction=edge, load=f"{load:.6e}", half=vdd / 2,
        old_level=old, new_level=new, first_level=levels[0], second_level=levels[1],
        **{name: f"{time:.6e}" for name, time in times.items()}, **fields)


def timing_of(deck: str, edge: str, corner: str = "tt") -> dict[str, float]:
    output = run(deck)

    # stored value first, because a wrong state also fails the edge measures
    vdd = corner_fields(corner)["vdd"]
    expected = 0 if edge == "rise" else vdd
    stored = read_measures(output, ["stored"])["stored"]
    if abs(stored - expected) > STORED_LIMIT * vdd:
        raise SimulationError(f"Q is {stored:.3f} V before the timed edge, not near {expected} V")

    values = read_measures(output, ["clock_to_q", "transition"])
    return {"delay": values["clock_to_q"], "transition": values["transition"]}


@functools.lru_cache(maxsize=None)
def clock_to_q(slew: float, load: float, edge: str, corner: str = "tt") -> dict[str, float]:
    # Kept for the session, since two test modules ask for the same points; callers copy before changing
    return timing_of(clock_in_deck(slew, load, edge, corner), edge, corner)
