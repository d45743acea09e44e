import math
import re
from types import SimpleNamespace

import pytest

from utsens.characterize.timing import (RAMP_START, RETRIES, WINDOW_MARGIN, Hint, Measurer, Stimulus, nearest_hint,
                                        run_stimuli)
from utsens.spice.measure import RunError

# 20/80 slew thresholds and no derate, so the full ramp is slew / 0.6
HEADER = SimpleNamespace(slew_lower_rise=20.0, slew_upper_rise=80.0, slew_lower_fall=20.0, slew_upper_fall=80.0,
                         slew_derate=1.0, input_threshold_rise=50.0, input_threshold_fall=50.0,
                         output_threshold_rise=50.0, output_threshold_fall=50.0)
CORNER = SimpleNamespace(vdd=1.2)


def measurer():
    return Measurer("fake_cell", HEADER, CORNER, "* fake\n.end\n", SimpleNamespace(inputs=["A", "B"], outputs=["Y"]))


def stimulus(slew, load, side=(("B", 1),)):
    return Stimulus("A", "rise", side, "Y", "fall", slew, load)


# NEAREST HINT
def test_the_nearest_hint_is_nearest_in_log_slew_and_log_load_in_either_order():
    near = Hint(120e-12, 10e-15, 0.3)    # twice the slew
    far = Hint(60e-12, 40e-15, 0.5)      # four times the load
    assert nearest_hint([near, far], 60e-12, 10e-15) is near
    assert nearest_hint([far, near], 60e-12, 10e-15) is near


def test_a_tie_goes_to_the_hint_recorded_first():
    above = Hint(120e-12, 10e-15, 0.3)
    below = Hint(30e-12, 10e-15, 0.5)
    assert nearest_hint([above, below], 60e-12, 10e-15) is above
    assert nearest_hint([below, above], 60e-12, 10e-15) is below


def test_no_hint_gives_no_prediction():
    assert nearest_hint([], 60e-12, 10e-15) is None


# SPANS
def test_without_a_neighbour_the_tries_are_the_fallback_and_its_doublings():
    m = measurer()

    # ramp 100 ps; window 0.5 * 100 ps + 3 * 10 kOhm * 15 fF + 50 ps = 550 ps
    tries = m.spans(stimulus(60e-12, 10e-15))
    assert len(tries) == RETRIES + 1
    for (span, step_span), expected in zip(tries, (650e-12, 1200e-12, 2300e-12, 4500e-12)):
        assert span == pytest.approx(expected) and step_span == pytest.approx(expected)


def test_a_measured_neighbour_predicts_the_first_try_by_hand():
    m = measurer()

    # neighbour at 20 fF: fallback span 100 + 50 + 3 * 10 kOhm * 25 fF + 50 = 950 ps, finished 380 ps
    # after the ramp started, so its share is 0.4
    m.record(stimulus(60e-12, 20e-15), RAMP_START + 380e-12)
    tries = m.spans(stimulus(60e-12, 10e-15))
    assert len(tries) == RETRIES + 2
    span, step_span = tries[0]
    assert WINDOW_MARGIN == 1.3
    assert span == pytest.approx(1.3 * 0.4 * 650e-12)
    assert step_span == pytest.approx(650e-12)
    assert tries[1] == pytest.approx((650e-12, 650e-12))


def test_a_predicted_span_never_ends_inside_the_ramp():
    m = measurer()
    m.record(stimulus(60e-12, 20e-15), RAMP_START + 1e-12)
    span, _ = m.spans(stimulus(60e-12, 10e-15))[0]
    assert span == pytest.approx(100e-12)


def test_a_neighbour_of_another_side_vector_or_edge_is_not_used():
    m = measurer()
    m.record(stimulus(60e-12, 20e-15, side=(("B", 0),)), RAMP_START + 380e-12)
    m.record(Stimulus("A", "fall", (("B", 1),), "Y", "rise", 60e-12, 20e-15), RAMP_START + 380e-12)
    assert len(m.spans(stimulus(60e-12, 10e-15))) == RETRIES + 1


def test_charge_runs_always_take_the_fallback():
    m = measurer()
    m.record(stimulus(60e-12, 20e-15), RAMP_START + 380e-12)
    assert len(m.spans(stimulus(60e-12, 10e-15), charge=True)) == RETRIES + 1


@pytest.mark.parametrize("finish", [RAMP_START, RAMP_START - 1e-12, math.nan, math.inf])
def test_a_finish_that_is_not_after_the_ramp_start_fails(finish):
    with pytest.raises(RunError):
        measurer().record(stimulus(60e-12, 20e-15), finish)


def test_a_shorter_span_keeps_the_step_of_the_fallback():
    job = measurer().job(stimulus(60e-12, 10e-15), 338e-12, 650e-12)
    tran = next(line for line in job.commands if line.startswith("tran"))
    step, stop, _, maximum = (float(word) for word in tran.split()[1:])
    assert stop == pytest.approx(RAMP_START + 338e-12)
    assert step == maximum == pytest.approx((RAMP_START + 650e-12) / 1000)
    assert "finish" in job.measures
    assert any(re.fullmatch(r"meas tran finish when v\(y\)=0\.24 fall=LAST", line) for line in job.commands)


# TRIES
class CrossingPool:
    """Crosses only when the run lasts longer than the output needs."""

    def __init__(self, needed):
        self.needed = needed
        self.stops = []

    def run(self, jobs):
        outcomes = []
        for job in jobs:
            tran = next(line for line in job.commands if line.startswith("tran"))
            stop = float(tran.split()[2])
            self.stops.append(stop)
            if stop < self.needed:
                outcomes.append(SimpleNamespace(key="k" * 64, values=None, error="no crossing for transition"))
            else:
                outcomes.append(SimpleNamespace(key="k" * 64, error=None, values={
                    "delay": 50e-12, "transition": 40e-12, "finish": self.needed}))
        return outcomes


def test_a_predicted_try_that_never_crosses_falls_back_to_the_old_ladder():
    m = measurer()
    m.record(stimulus(60e-12, 20e-15), RAMP_START + 380e-12)
    pool = CrossingPool(needed=RAMP_START + 500e-12)
    run_stimuli(pool, m, [stimulus(60e-12, 10e-15)])
    assert pool.stops == pytest.approx([RAMP_START + 1.3 * 0.4 * 650e-12, RAMP_START + 650e-12])
    assert m.runs == 2


def test_a_failed_predicted_try_skips_every_fallback_that_stops_no_later():
    m = measurer()

    # share 0.8 predicts 1.3 * 0.8 * 650 ps = 676 ps, past the 650 ps fallback
    m.record(stimulus(60e-12, 20e-15), RAMP_START + 0.8 * 950e-12)
    tries = m.spans(stimulus(60e-12, 10e-15))
    assert [span for span, _ in tries] == pytest.approx([676e-12, 1200e-12, 2300e-12, 4500e-12])
    assert tries[0][1] == pytest.approx(650e-12)
    pool = CrossingPool(needed=RAMP_START + 700e-12)
    run_stimuli(pool, m, [stimulus(60e-12, 10e-15)])
    assert pool.stops == pytest.approx([RAMP_START + 676e-12, RAMP_START + 1200e-12])


def test_a_predicted_try_past_the_last_fallback_is_the_only_try():
    m = measurer()

    # share 6 ns / 950 ps predicts 1.3 * 6.32 * 650 ps = 5.34 ns, past the 4.5 ns rung
    m.record(stimulus(60e-12, 20e-15), RAMP_START + 6e-9)
    tries = m.spans(stimulus(60e-12, 10e-15))
    assert tries == [(pytest.approx(1.3 * 6e-9 / 950e-12 * 650e-12), pytest.approx(650e-12))]


def test_a_point_that_never_crosses_fails_after_every_try():
    m = measurer()
    m.record(stimulus(60e-12, 20e-15), RAMP_START + 380e-12)
    pool = CrossingPool(needed=1.0)
    with pytest.raises(RunError, match="never crossed"):
        run_stimuli(pool, m, [stimulus(60e-12, 10e-15)])
    assert m.runs == RETRIES + 2


def test_a_measured_point_becomes_a_hint_for_the_next():
    m = measurer()
    pool = CrossingPool(needed=RAMP_START + 300e-12)
    run_stimuli(pool, m, [stimulus(60e-12, 20e-15)])
    assert m.hints[stimulus(0, 0).family] == [Hint(60e-12, 20e-15, pytest.approx(300e-12 / 950e-12))]
    nearer = CrossingPool(needed=RAMP_START + 200e-12)
    run_stimuli(nearer, m, [stimulus(60e-12, 10e-15)])
    assert nearer.stops == pytest.approx([RAMP_START + 1.3 * (300 / 950) * 650e-12])


# THREE-STATE LOADS

def three_state_measurer():
    found = Measurer("fake_cell", HEADER, CORNER, "* fake\n.end\n", SimpleNamespace(inputs=["A", "TE_B"], outputs=["Z"]))
    found.own = {("Z", "rise"): 5.7e-15, ("Z", "fall"): 5.2e-15}
    return found


def z_stimulus(edge, load, mode=""):
    return Stimulus("A", "fall" if edge == "rise" else "rise", (("TE_B", 0),), "Z", edge, 50e-12, load, mode=mode)


def load_line(measurer, stimulus):
    job = measurer.job(stimulus, 1e-9, 1e-9)
    lines = [command for command in job.commands if command.startswith(f"alter c_{stimulus.output.lower()} ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("mode", ["", "three_state_enable"])
def test_a_driven_three_state_run_takes_the_index_less_the_own_capacitance_of_its_edge(mode):
    found = three_state_measurer()
    assert load_line(found, z_stimulus("rise", 10e-15, mode)) == pytest.approx(4.3e-15)
    assert load_line(found, z_stimulus("fall", 10e-15, mode)) == pytest.approx(4.8e-15)


def test_the_own_capacitances_swapped_give_other_loads():
    found = three_state_measurer()
    found.own = {("Z", "rise"): 5.2e-15, ("Z", "fall"): 5.7e-15}
    assert load_line(found, z_stimulus("rise", 10e-15)) == pytest.approx(4.8e-15)
    assert load_line(found, z_stimulus("fall", 10e-15)) == pytest.approx(4.3e-15)


def test_an_index_value_just_below_the_own_capacitance_takes_no_external_load():
    found = three_state_measurer()
    assert load_line(found, z_stimulus("rise", 5.69e-15)) == 0.0
    assert load_line(found, z_stimulus("rise", 5.71e-15)) == pytest.approx(0.01e-15)


def test_a_disable_keeps_the_index_value_as_its_load():
    found = three_state_measurer()
    assert load_line(found, z_stimulus("rise", 10e-15, "three_state_disable")) == pytest.approx(10e-15)


def test_an_output_with_no_own_capacitance_takes_the_index_value():
    assert load_line(measurer(), stimulus(60e-12, 10e-15)) == pytest.approx(10e-15)
