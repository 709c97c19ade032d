# ==============================================================================
# test_measure.py                   waveform measurements on synthetic edges
# ==============================================================================

import pytest

from cellchar import measure

VDD = 1.2


def ramp(start, length, rising=True, end=None, points=201):
    """A straight edge from start to start+length, flat on both sides, up to end."""
    end = end if end is not None else start + 3 * length
    times, values = [], []
    for index in range(points):
        time = end * index / (points - 1)
        share = min(max((time - start) / length, 0.0), 1.0)
        times.append(time)
        values.append(VDD * share if rising else VDD * (1.0 - share))
    return times, values


# --- crossings ------------------------------------------------------------------

def test_crossing_of_a_straight_ramp():
    times, values = ramp(1e-9, 1e-9)
    assert measure.crossing(times, values, 0.6, "rise") == pytest.approx(1.5e-9, rel=1e-9)
    assert measure.crossing(times, values, 0.24, "rise") == pytest.approx(1.2e-9, rel=1e-9)


def test_crossing_in_the_wrong_sense_fails():
    times, values = ramp(1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(times, values, 0.6, "fall")


def test_crossing_before_the_window_is_ignored():
    times, values = ramp(1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(times, values, 0.6, "rise", after=2.5e-9)


def test_every_crossing_of_a_pulse_train_in_its_own_sense():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.crossings(times, values, 0.5, "rise") == pytest.approx([0.5, 3.5])
    assert measure.crossings(times, values, 0.5, "fall") == pytest.approx([2.5, 4.5])
    assert measure.crossings(times, values, 1.5, "rise") == []
    with pytest.raises(measure.MeasureError, match="unknown edge"):
        measure.crossings(times, values, 0.5, "up")


def test_delay_between_shifted_edges():
    times, source = ramp(1e-9, 0.5e-9)
    _, target = ramp(1.3e-9, 0.5e-9, rising=False, end=times[-1])
    assert measure.delay(times, source, target, VDD, "rise", "fall") == pytest.approx(0.3e-9, rel=1e-6)


def test_delay_with_a_swapped_output_edge_fails():
    times, source = ramp(1e-9, 0.5e-9)
    _, target = ramp(1.3e-9, 0.5e-9, rising=False, end=times[-1])
    with pytest.raises(measure.MeasureError):
        measure.delay(times, source, target, VDD, "rise", "rise")


# --- slews ----------------------------------------------------------------------

def test_transition_is_the_twenty_to_eighty_time():
    times, values = ramp(1e-9, 1e-9)
    assert measure.transition(times, values, VDD, "rise") == pytest.approx(0.6e-9, rel=1e-6)
    times, values = ramp(1e-9, 1e-9, rising=False)
    assert measure.transition(times, values, VDD, "fall") == pytest.approx(0.6e-9, rel=1e-6)


def test_edge_that_never_reaches_eighty_percent_fails():
    times, values = ramp(1e-9, 1e-9)
    stalled = [min(value, 0.79 * VDD) for value in values]
    with pytest.raises(measure.MeasureError):
        measure.transition(times, stalled, VDD, "rise")


def test_edge_just_past_eighty_percent_gives_a_number():
    times, values = ramp(1e-9, 1e-9)
    reached = [min(value, 0.801 * VDD) for value in values]
    assert measure.transition(times, reached, VDD, "rise") == pytest.approx(0.6e-9, rel=1e-6)


def test_thresholds_out_of_order_fail():
    times, values = ramp(1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.transition(times, values, VDD, "rise", lower=0.8, upper=0.2)


def test_settled_at_the_one_percent_limit():
    assert measure.settled([0.0, 0.991 * VDD], VDD, "rise")
    assert not measure.settled([0.0, 0.989 * VDD], VDD, "rise")
    assert measure.settled([VDD, 0.009 * VDD], VDD, "fall")
    assert not measure.settled([VDD, 0.011 * VDD], VDD, "fall")


# --- energy ---------------------------------------------------------------------

def test_integral_of_a_triangle():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 0.0]
    assert measure.integral(times, values, 0.0, 2.0) == pytest.approx(2.0)
    assert measure.integral(times, values, 0.5, 1.5) == pytest.approx(1.5)


def test_integral_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.integral([0.0, 1.0], [1.0, 1.0], 0.0, 2.0)


def test_internal_energy_by_hand():
    # 10 uA drawn for 1 ns at 1.2 V is 12 fJ; 1 nA of leakage over 2 ns is 2.4 aJ,
    # and the output rises by 0.6 V into 10 fF, so 7.2 fJ went to the load.
    times = [0.0, 0.5e-9, 0.5e-9 + 1e-15, 1.5e-9, 1.5e-9 + 1e-15, 2e-9]
    current = [-1e-9, -1e-9, -10e-6 - 1e-9, -10e-6 - 1e-9, -1e-9, -1e-9]
    output = [0.0, 0.0, 0.0, 0.6, 0.6, 0.6]
    energy = measure.internal_energy(times, current, VDD, 0.0, 2e-9, 1e-9, 10e-15, output)
    assert energy == pytest.approx(12e-15 - 7.2e-15, rel=1e-3)


def test_falling_output_is_not_charged_for_its_load():
    times = [0.0, 1e-9]
    current = [-1e-6, -1e-6]
    falling = [VDD, 0.0]
    assert measure.internal_energy(times, current, VDD, 0.0, 1e-9, 0.0, 10e-15, falling) == pytest.approx(1.2e-15)


# --- side states ----------------------------------------------------------------

def test_slowest_side_state_in_both_orders():
    first, second = ({"B": 1, "C": 0}, 0.31e-9), ({"B": 0, "C": 1}, 0.42e-9)
    assert measure.slowest([first, second]) == second
    assert measure.slowest([second, first]) == second


def test_slowest_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.slowest([])


def test_slowest_with_a_missing_delay_fails():
    with pytest.raises(measure.MeasureError):
        measure.slowest([({"B": 1}, 0.3e-9), ({"B": 0}, None)])


# --- waveform files -------------------------------------------------------------

def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" time v(a) i(VDD)\n 0 0 -1e-9\n 1e-9 1.2 -2e-9\n")
    waves = measure.read_waveforms(path)
    assert waves["i(vdd)"] == [-1e-9, -2e-9]


@pytest.mark.parametrize("text", ["", " v(a) time\n 0 0\n 1 1\n", " time v(a)\n 0 0\n 1e-9\n",
                                  " time v(a)\n 0 0\n 1e-9 x\n", " time v(a)\n 0 nan\n 1e-9 0\n",
                                  " time v(a)\n 0 0\n"])
def test_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(tmp_path / "absent.txt")


# --- limits of each measurement ---------------------------------------------------

def test_value_at_interpolates_and_fails_outside_the_waveform():
    times, values = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    assert measure.value_at(times, values, 0.5) == pytest.approx(0.5)
    assert measure.value_at(times, values, 1.5) == pytest.approx(0.5)
    assert measure.value_at(times, values, 2.0) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.value_at(times, values, 2.0 + 1e-12)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.value_at(times, values, -1e-12)


def test_crossing_of_an_unknown_edge_fails():
    times, values = ramp(1e-9, 1e-9)
    with pytest.raises(measure.MeasureError, match="unknown edge"):
        measure.crossing(times, values, VDD / 2, "up")


def test_crossing_just_after_after_is_found_and_one_just_before_is_not():
    times, values = ramp(1e-9, 1e-9)
    crossing = measure.crossing(times, values, VDD / 2, "rise")
    # the sample that ends the crossing segment lies after the crossing itself
    later = [time for time in times if time >= crossing][0]
    assert measure.crossing(times, values, VDD / 2, "rise", after=later) == pytest.approx(crossing)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.crossing(times, values, VDD / 2, "rise", after=later + 1e-15)


@pytest.mark.parametrize("lower, upper", [(0.0, 0.8), (0.2, 1.0), (0.8, 0.2), (0.5, 0.5)])
def test_transition_thresholds_at_zero_or_one_or_out_of_order_fail(lower, upper):
    times, values = ramp(1e-9, 1e-9)
    with pytest.raises(measure.MeasureError, match="not in order"):
        measure.transition(times, values, VDD, "rise", lower=lower, upper=upper)


def test_falling_edge_that_stalls_above_twenty_percent_fails():
    times, values = ramp(1e-9, 1e-9, rising=False)
    stalled = [max(value, 0.3 * VDD) for value in values]
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.transition(times, stalled, VDD, "fall")
    # the same edge that falls through 20 % gives 60 % of its length
    assert measure.transition(times, values, VDD, "fall") == pytest.approx(0.6e-9, rel=1e-3)


def test_integral_from_before_the_first_sample_or_over_no_time_fails():
    times, values = [0.0, 1.0, 2.0], [0.0, 2.0, 0.0]
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integral(times, values, -1e-12, 1.0)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integral(times, values, 1.0, 1.0)
    assert measure.integral(times, values, 0.0, 2.0) == pytest.approx(2.0)


def test_slowest_with_a_nan_delay_fails():
    with pytest.raises(measure.MeasureError, match="no delay"):
        measure.slowest([({"B": 1}, 1e-10), ({"B": 0}, float("nan"))])
