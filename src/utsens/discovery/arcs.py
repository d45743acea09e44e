"""The arcs that discovery derives: each a pin, an output, a sense and the side-input states
(vectors) that time it, with Liberty's names for senses and timing types."""
from dataclasses import dataclass

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"
SENSES = (POSITIVE, NEGATIVE, NON_UNATE)


ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
FLOATING = "Z"


@dataclass(frozen=True)
class Vector:
    side: tuple[tuple[str, int], ...]  # side inputs in port order
    sense: str
    when: str
    sdf_cond: str
    edge: str | None = None   # three-state and sequential arcs: the one output edge this state times
    pin_edge: str | None = None   # and the edge of the arc's input that times it
    state: tuple[tuple[str, int], ...] = ()   # sequential arcs: the loop nodes' levels before the edge


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    sense: str
    vectors: tuple[Vector, ...]  # binary counting order of the side inputs
    timing_type: str = "combinational"


def state_vector(pairs, sense, edge=None, pin_edge=None):
    return Vector(side=pairs, sense=sense,
                  when="&".join(name if bit else f"!{name}" for name, bit in pairs),
                  sdf_cond=" && ".join(f"{name} == 1'b{bit}" for name, bit in pairs),
                  edge=edge, pin_edge=pin_edge)


def arc_sense(vectors):
    senses = {vector.sense for vector in vectors}
    return senses.pop() if len(senses) == 1 else NON_UNATE
