import functools
import string
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from batch_ngspice import SimulationError, corner_fields, pdk_root, read_measures, run
from utsens.liberty import reader

DECK = Path(__file__).parent / "cases" / "sequential" / "setup.sp"
KIT_LIBRARY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
CORNER = "tt"

# EVENTS
FAST = 10e-12  # ramp of every preparation edge
GAP = 0.5e-9  # settling after each preparation edge
AHEAD = 10e-12  # old value is read this long before the first trial ramp
WINDOW = 1e-9  # after the end of the CLK ramp
LONG = 0.5e-9  # reference: D's ramp ends this long before the CLK ramp starts

# VERDICT
RAIL_LIMIT = 0.1  # of the supply
PUSHOUT = 0.1  # of the reference delay

# The maximum step holds for the whole analysis. With 516 ps on D and 1263 ps on CLK, Q's
# own edge into 1 fF is the fastest ramp of the trial (15 ps to 20 ps from 20% to 80%),
# and going from 1 ps down to 0.25 ps moved the long-offset delay by less than 0.01%.
STEP = 1e-12
WORKERS = 2   # batch runs at once, as many as CI has cores


@dataclass(frozen=True)
class Trial:
    works: bool
    stored: float  # Q at the end of the window, V
    delay: float | None  # CLK to Q, None when Q never crossed


# KIT THRESHOLDS
@functools.lru_cache(maxsize=None)
def thresholds() -> dict[str, float]:
    attributes = reader.read(pdk_root() / KIT_LIBRARY).attributes
    names = [f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
             for edge in ("rise", "fall")]
    missing = [name for name in names + ["slew_derate_from_library"] if name not in attributes]
    if missing:
        raise LookupError(f"kit Liberty header lacks {', '.join(missing)}")
    return {name: float(attributes[name]) for name in names + ["slew_derate_from_library"]}


def ramp_of(slew: float, edge: str) -> float:
    # A straight rail-to-rail ramp whose threshold span takes the derated slew
    header = thresholds()
    span = header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]
    return slew * header["slew_derate_from_library"] * 100 / span


def crossing_share(kind: str, edge: str) -> float:
    # part of a ramp from its start to the kind's threshold
    share = thresholds()[f"{kind}_threshold_pct_{edge}"] / 100
    return share if edge == "rise" else 1 - share


def threshold_level(kind: str, edge: str) -> float:
    return thresholds()[f"{kind}_threshold_pct_{edge}"] / 100 * corner_fields(CORNER)["vdd"]


# DECK
def setup_deck(offset: float, d_slew: float, clk_slew: float, edge: str, step: float = STEP) -> str:
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    fields = corner_fields(CORNER)
    vdd = fields["vdd"]

    # rise stores a 1 over a stored 0
    old, new = (0, vdd) if edge == "rise" else (vdd, 0)
    d_ramp, clk_ramp = ramp_of(d_slew, edge), ramp_of(clk_slew, "rise")
    d_lead = crossing_share("input", edge) * d_ramp
    clk_lead = crossing_share("input", "rise") * clk_ramp

    # the earlier of the two trial ramps starts one gap after the preparation
    trial_start = 5 * GAP
    clk_crossing = trial_start + max(offset + d_lead, clk_lead)
    d_start = clk_crossing - offset - d_lead
    clk_start = clk_crossing - clk_lead
    window_end = clk_start + clk_ramp + WINDOW

    times = {"release": GAP, "old_d": 2 * GAP, "first_rise": 3 * GAP, "first_fall": 4 * GAP}
    times.update({f"{name}_end": time + FAST for name, time in list(times.items())})
    times.update(d_start=d_start, d_end=d_start + d_ramp, clk_start=clk_start, clk_end=clk_start + clk_ramp,
                 check=trial_start - AHEAD, window_end=window_end, stop=window_end + FAST, step=step)

    template = string.Template(DECK.read_text())
    return template.substitute(
        pdk_root=pdk_root(), direction=edge, offset=f"{offset:.6e}", old_level=old, new_level=new,
        clk_threshold=threshold_level("input", "rise"), q_threshold=threshold_level("output", edge),
        **{name: f"{time:.6e}" for name, time in times.items()}, **fields)


def long_offset(d_slew: float, clk_slew: float, edge: str) -> float:
    d_ramp = ramp_of(d_slew, edge)
    d_tail = (1 - crossing_share("input", edge)) * d_ramp
    return d_tail + LONG + crossing_share("input", "rise") * ramp_of(clk_slew, "rise")


# RUNS
def trial_of(deck: str, edge: str, reference: float | None = None) -> Trial:
    output = run(deck)
    vdd = corner_fields(CORNER)["vdd"]
    old, new = (0, vdd) if edge == "rise" else (vdd, 0)
    levels = read_measures(output, ["held", "stored"])

    # old value first, because a wrong start fails every later check
    if abs(levels["held"] - old) > RAIL_LIMIT * vdd:
        raise SimulationError(f"Q is {levels['held']:.3f} V before the trial ramps, not near {old} V")

    stored = levels["stored"]
    if abs(stored - new) <= RAIL_LIMIT * vdd:
        delay = read_measures(output, ["clock_to_q"])["clock_to_q"]
        works = reference is None or delay <= (1 + PUSHOUT) * reference
        return Trial(works, stored, delay)
    if abs(stored - old) > RAIL_LIMIT * vdd:
        raise SimulationError(f"Q is {stored:.3f} V at the end of the window, near neither rail")

    # Q kept the old value, and the delay is there only when Q crossed and came back
    crossed = any(line.split("=")[0].strip() == "clock_to_q" for line in output.splitlines() if "=" in line)
    delay = read_measures(output, ["clock_to_q"])["clock_to_q"] if crossed else None
    return Trial(False, stored, delay)


@functools.lru_cache(maxsize=None)
def reference_delay(d_slew: float, clk_slew: float, edge: str) -> float:
    # Kept for the session, since every trial of the edge is judged against it
    deck = setup_deck(long_offset(d_slew, clk_slew, edge), d_slew, clk_slew, edge)
    trial = trial_of(deck, edge)
    if trial.delay is None or not trial.works:
        raise SimulationError(f"D {edge} long before CLK is not stored (Q at {trial.stored:.3f} V)")
    return trial.delay


@functools.lru_cache(maxsize=None)
def setup_trial(setup: float, d_slew: float, clk_slew: float, edge: str, offset_shift: float) -> Trial:
    reference = reference_delay(d_slew, clk_slew, edge)
    return trial_of(setup_deck(setup + offset_shift, d_slew, clk_slew, edge), edge, reference)


def setup_trials(requests: list[tuple[float, float, float, str, float]]) -> list[Trial]:
    # references first, so that no two threads run the same one
    thresholds()
    references = sorted({(d_slew, clk_slew, edge) for _, d_slew, clk_slew, edge, _ in requests})
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda reference: reference_delay(*reference), references))
        return list(pool.map(lambda request: setup_trial(*request), requests))
