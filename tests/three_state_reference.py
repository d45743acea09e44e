import functools
import string
from pathlib import Path

import batch_ngspice
from batch_ngspice import SimulationError, corner_fields, pdk_root, read_measures

DECKS = Path(__file__).parent / "cases" / "three_state"
DRIVES_LOW = {"sg13g2_ebufn_2": 0, "sg13g2_einvn_2": 1}  # A level that drives Z to 0

# DISABLE RUN
HOLD = 50e-12
SETTLE = 1e-9  # after the end of the TE_B ramp
DISABLE_STEP = 0.1e-12
RESIDUE_LIMIT = 0.1

# SWING RUN
# The run stops at the swing time of this capacitance, so a larger one fails its measure.
CEILING = 40e-15
SWING_POINTS = 8000


# DECKS AND RUNS
def render(name: str, **fields) -> str:
    template = string.Template((DECKS / name).read_text())
    return template.substitute(pdk_root=pdk_root(), **fields)


def run(deck: str, names: list[str]) -> dict[str, float]:
    return read_measures(batch_ngspice.run(deck), names)


# DISABLE DELAY
def disable_deck(cell: str, slew: float, edge: str, corner: str = "tt") -> str:
    if cell not in DRIVES_LOW or edge not in ("rise", "fall"):
        raise ValueError(f"cell must be a known three-state cell and edge rise or fall, not {cell!r} and {edge!r}")
    fields = corner_fields(corner)
    vdd = fields["vdd"]

    # rise is the 0 to Z case, so A holds the level that drives Z low
    driven = 0 if edge == "rise" else 1
    a_level = vdd if DRIVES_LOW[cell] != driven else 0
    ramp = slew / 0.6
    return render("disable.sp", cell=cell, case=f"{driven} to Z", a_level=a_level, half=vdd / 2,
                  hold=f"{HOLD:.6e}", edge_end=f"{HOLD + ramp:.6e}", step=f"{DISABLE_STEP:.6e}",
                  stop=f"{HOLD + ramp + SETTLE:.6e}", **fields)


def delay_of(deck: str) -> float:
    values = run(deck, ["held", "disable_delay", "residue"])
    if abs(values["residue"]) >= RESIDUE_LIMIT:
        raise SimulationError(f"hold current ends at {values['residue']:.3f} of its value before the edge")
    return values["disable_delay"]


@functools.lru_cache(maxsize=None)
def disable_delays(cell: str, slew: float, corner: str = "tt") -> dict[str, float]:
    # Kept for the session, since two test modules ask for the same points; callers copy before changing
    return {edge: delay_of(disable_deck(cell, slew, edge, corner)) for edge in ("rise", "fall")}


# OUTPUT CAPACITANCE
def z_capacitance(cell: str, a: int, edge: str, current: float = 10e-6, corner: str = "tt") -> float:
    if cell not in DRIVES_LOW:
        raise ValueError(f"unknown three-state cell {cell!r}")
    if a not in (0, 1) or edge not in ("rise", "fall"):
        raise ValueError(f"a must be 0 or 1 and edge rise or fall, not {a!r} and {edge!r}")
    fields = corner_fields(corner)
    vdd = fields["vdd"]

    if edge == "rise":
        ends = {"source_from": 0, "source_to": "Z", "start": 0, "far": vdd}
    else:
        ends = {"source_from": "Z", "source_to": 0, "start": vdd, "far": 0}
    stop = CEILING * vdd / current
    deck = render("z_current.sp", cell=cell, a_level=a * vdd, edge=edge, direction=edge,
                  current=f"{current:.6e}", step=f"{stop / SWING_POINTS:.6e}", stop=f"{stop:.6e}",
                  **ends, **fields)
    return current * run(deck, ["swing_time"])["swing_time"] / vdd
