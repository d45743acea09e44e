from ..spice.measure import RunError
from .timing import EDGES, Stimulus, input_edge, reference_point, run_stimuli


def pin_capacitances(pool, measurer, arcs_by_pin, slews, loads):
    """Charge over swing at the middle slew and load, side inputs at the
    slowest vector of the pin's arc."""
    slew, load = reference_point(slews, loads)
    stimuli = {}
    for pin, (arc, vector) in arcs_by_pin.items():
        for edge in EDGES:
            # the sense maps an input edge to its output edge as it maps the output edge back
            output_edge = input_edge(vector, edge)
            stimuli[(pin, edge)] = Stimulus(pin, edge, vector.side, arc.output, output_edge, slew, load)
    measured = run_stimuli(pool, measurer, list(stimuli.values()), charge=True, phase="capacitance")
    return {key: capacitance(measured[stimulus]["charge"], stimulus, measurer.corner.vdd,
                             measurer.keys[(stimulus, True)])
            for key, stimulus in stimuli.items()}


def capacitance(charge, stimulus, vdd, key, swing=1.0):
    """Charge over swing: the whole swing for the charge to the end of the run, and swing the
    share of the supply that the pin has moved when the charge stops, its delay threshold."""
    # The source current is negative while it charges the pin, so a rising edge draws negative charge
    sign = -1 if stimulus.input_edge == "rise" else 1
    value = sign * charge / (vdd * swing)
    if not value > 0:
        raise RunError(f"charge {charge:g} C has the wrong sign for a {stimulus.input_edge} edge", key)
    return value


def threshold_capacitance(values, stimulus, measurer, key):
    """The charge the pin draws until it crosses its delay threshold, over the threshold voltage."""
    header = measurer.header
    share = (header.input_threshold_rise if stimulus.input_edge == "rise" else header.input_threshold_fall) / 100
    return capacitance(values["charge_threshold"], stimulus, measurer.corner.vdd, key, share)
