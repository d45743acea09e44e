"""Bilinear lookup in a written Liberty table, shared by the OpenSTA tests as their own reading of
the tables that OpenSTA interpolates."""
from utsens.liberty import reader


def interpolate(library, table, slew: float, load: float) -> float:
    """The table's value at slew (index_1) and load (index_2), bilinear between its grid points and
    extrapolated linearly from the last interval outside them."""
    slews, loads = reader.table_indices(table, reader.templates_of(library))
    values = reader.table_values(table)

    def bracket(axis, value):
        index = max(1, min(len(axis) - 1, sum(point <= value for point in axis)))
        return index - 1, (value - axis[index - 1]) / (axis[index] - axis[index - 1])

    row, across = bracket(slews, slew)
    column, down = bracket(loads, load)
    low = values[row][column] + (values[row][column + 1] - values[row][column]) * down
    high = values[row + 1][column] + (values[row + 1][column + 1] - values[row + 1][column]) * down
    return low + (high - low) * across
