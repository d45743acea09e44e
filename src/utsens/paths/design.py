from dataclasses import dataclass, field

from ..errors import UtsensError

SUPPLY_PINS = ("VDD", "VSS")


class PathError(UtsensError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str               # as Yosys wrote it, for example _27_
    cell: str               # library cell, for example sg13g2_inv_1
    pins: tuple             # (pin, net) in the order written


@dataclass
class Design:
    """A mapped, flat, combinational netlist. Bits of a bus are named as OpenSTA names
    them (a[0]); aliases maps a net that an assign renames to the net that drives it."""
    name: str
    inputs: list            # primary input bits in port order
    outputs: list           # primary output bits in port order
    instances: list         # Instance
    aliases: dict = field(default_factory=dict)
