import math
from collections.abc import Hashable, Mapping, Sequence

from ..errors import UtsensError


class PickError(UtsensError):
    pass


def _checked(values: Mapping[Hashable, float]) -> list[tuple[Hashable, float]]:
    if not values:
        raise PickError("nothing to pick from")
    items = list(values.items())
    for key, value in items:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PickError(f"{key!r} has no finite value ({value!r})")
    return items


def slowest(values: Mapping[Hashable, float]) -> Hashable:
    # Ties go to the first key in order, so a pick never depends on hashing
    items = _checked(values)
    best_key, best_value = items[0]
    for key, value in items[1:]:
        if value > best_value:
            best_key, best_value = key, value
    return best_key


def fastest(values: Mapping[Hashable, float]) -> Hashable:
    items = _checked(values)
    best_key, best_value = items[0]
    for key, value in items[1:]:
        if value < best_value:
            best_key, best_value = key, value
    return best_key


def slowest_table(tables: Sequence[Sequence[Sequence[float]]]) -> list[list[float]]:
    # Point by point, so the slowest vector may change across the grid
    if not tables:
        raise PickError("no tables to merge")
    rows = len(tables[0])
    columns = len(tables[0][0]) if rows else 0
    for table in tables:
        if len(table) != rows or any(len(row) != columns for row in table):
            raise PickError("tables of different sizes")
    merged = []
    for i in range(rows):
        merged.append([tables[slowest({k: t[i][j] for k, t in enumerate(tables)})][i][j]
                       for j in range(columns)])
    return merged
