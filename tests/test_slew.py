import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas import blocks, slew


# SLEW RATE
def test_slew_rate_of_a_ramp_and_of_an_exponential_step():
    time = np.linspace(0, 4e-6, 4001)
    # 0.5 V at 0.25 V/us from 1 us, then flat
    ramp = np.clip((time - 1e-6) * 0.25e6, 0, 0.5)
    assert slew.slew_rate(time, ramp, 1e-6, 3.9e-6) == pytest.approx(0.25e6, rel=2e-3)
    assert slew.slew_rate(time, -ramp, 1e-6, 3.9e-6) == pytest.approx(0.25e6, rel=2e-3)
    # a kick against the step at its start does not count
    kicked = ramp - 0.1 * ((time > 1e-6) & (time < 1.1e-6))
    assert slew.slew_rate(time, kicked, 1e-6, 3.9e-6) == pytest.approx(0.25e6, rel=2e-3)
    # an exponential with tau 100 ns reads 0.35 of its step over tau ln(0.75 / 0.4)
    exponential = 0.5 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 100e-9))
    expected = 0.35 * 0.5 / (100e-9 * np.log(0.75 / 0.4))
    assert slew.slew_rate(time, exponential, 1e-6, 3.9e-6) == pytest.approx(expected, rel=1e-2)


def test_slew_rate_fails_without_a_step():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(blocks.RunError):
        slew.slew_rate(time, np.full(401, 0.2), 1e-6, 3.9e-6)
    with pytest.raises(blocks.RunError):
        slew.slew_rate(time, np.clip((time - 1e-6) * 1e6, 0, 0.5), 1e-6, 5e-6)


# SETTLED STEPS
def staircase(moves, period=slew.PERIOD):
    """v1 that holds 0 until the first transfer and then moves by each value at the start of each phase 2."""
    time = np.linspace(0, (slew.RESET_CYCLES + len(moves) + 1) * period, 20001)
    output = np.zeros_like(time)
    for index, move in enumerate(moves):
        output += move * (time >= slew.phase2_start(index, period))
    return time, output


def summing_pulses(offsets, settled=1e-4, period=slew.PERIOD, delay=3e-9):
    """Summing-node difference that sits at settled and at settled + offset over the 20 ns before p2e opens,
    with p2e high over each phase 2 and falling delay after its end."""
    time = np.linspace(0, (slew.RESET_CYCLES + len(offsets) + 1) * period, 400001)
    summing = np.full_like(time, settled)
    p2e = np.zeros_like(time)
    for index, offset in enumerate(offsets):
        end = slew.phase2_start(index + 1, period) - period / 2 + delay
        summing += offset * ((time > end - 20e-9) & (time < end))
        p2e += 1.8 * ((time >= slew.phase2_start(index, period)) & (time < end))
    return time, summing, p2e


def test_steps_read_after_each_transfer():
    moves = [0.05, -0.05, 0.25, -0.25, 0.5, -0.495, 0.75, -0.74]
    time, output = staircase(moves)
    assert slew.settled_steps(time, output) == pytest.approx(moves, abs=1e-12)


def test_steps_fail_on_a_short_or_garbled_record():
    time, output = staircase([0.05] * 8)
    with pytest.raises(blocks.RunError):
        slew.settled_steps(time[:15000], output[:15000])
    with pytest.raises(blocks.RunError):
        slew.settled_steps(time, output[:-1])
    output[5000] = np.nan
    with pytest.raises(blocks.RunError):
        slew.settled_steps(time, output)


def test_charge_left_is_half_the_summing_offset_at_the_opening():
    offsets = [0.0, 0.0, 0.0, 0.0, 0.04, -0.04, 0.1, -0.06]
    time, summing, p2e = summing_pulses(offsets)
    left = slew.left_charge(time, summing, np.zeros_like(time), np.ones_like(time), p2e, codes=(0,) * 8)
    assert left == pytest.approx(0.5 * np.array(offsets), abs=1e-9)


def test_bottom_plates_left_apart_add_to_the_charge_left():
    offsets = [0.0, 0.0, 0.0, 0.0, 0.04, -0.04, 0.1, -0.06]
    time, summing, p2e = summing_pulses(offsets)
    _, bottom, _ = summing_pulses([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.02, 0.0], settled=0.0)
    expected = 0.5 * (np.array(offsets) + np.array([0, 0, 0, 0, 0, 0, -0.02, 0]))
    assert slew.left_charge(time, summing, bottom, np.ones_like(time), p2e, codes=(0,) * 8) == pytest.approx(expected, abs=1e-9)


def test_bottom_plates_at_their_dac_level_leave_nothing():
    codes = (0, 0, 1, -1, -1, 1, 1, -1)
    time, summing, p2e = summing_pulses([0.0] * 8)
    bottom = np.zeros_like(time)
    for index, code in enumerate(codes):
        inside = (time >= slew.phase2_start(index)) & (time < slew.phase2_start(index) + slew.PERIOD / 2 + 20e-9)
        bottom[inside] = code * 0.998
    reference = np.full_like(time, 0.998)
    assert slew.left_charge(time, summing, bottom, reference, p2e, codes=codes) == pytest.approx(np.zeros(8),
                                                                                                 abs=1e-9)
    # the same plates read with the codes of level 0 leave about half a volt of v1 on every driven step
    left = slew.left_charge(time, summing, bottom, reference, p2e, codes=(0,) * 8)
    assert left == pytest.approx(0.499 * np.array(codes), abs=1e-9)


def test_opening_is_read_where_p2e_falls():
    time, _, p2e = summing_pulses([0.0] * 8, delay=7e-9)
    ends = [slew.phase2_start(index + 1) - slew.PERIOD / 2 + 7e-9 - slew.OPEN_LEAD for index in range(8)]
    assert slew.open_times(time, p2e) == pytest.approx(ends, abs=0.2e-9)


def test_opening_fails_without_a_single_fall_of_p2e():
    time, summing, p2e = summing_pulses([0.0] * 8)
    with pytest.raises(blocks.RunError):
        slew.open_times(time, np.zeros_like(p2e))
    with pytest.raises(blocks.RunError):
        slew.left_charge(time, summing, summing[:-1], summing, p2e)
    glitch = p2e.copy()
    k = np.searchsorted(time, slew.phase2_start(3) + 0.3 * slew.PERIOD)
    glitch[k:k + 3] = 0.0
    with pytest.raises(blocks.RunError):
        slew.open_times(time, glitch)


def test_shares_of_steps_that_leave_charge_behind():
    # a 0.5 V step that leaves 20 mV behind moved 0.48 V: 96 %; a -0.75 V step that leaves 75 mV: 90 %
    steps = np.array([0.05, -0.05, 0.25, -0.25, 0.48, -0.5, 0.75, -0.675])
    left = np.array([0.0, 0.0, 0.0, 0.0, 0.02, 0.0, 0.0, -0.075])
    shares = slew.settled_shares(steps, left)
    assert shares == pytest.approx([1, 1, 1, 1, 0.96, 1, 1, 0.90])
    assert slew.worst_loss_pct(shares) == pytest.approx(10.0)


@pytest.mark.parametrize("first, second, worst", [(0.97, 1.02, 3.0), (1.02, 0.97, 3.0), (0.99, 1.04, -4.0),
                                                  (1.04, 0.99, -4.0)])
def test_worst_loss_in_either_order_keeps_its_sign(first, second, worst):
    shares = [1.0, 1.0, first, second, 1.0, 1.0, 1.0, 1.0]
    assert slew.worst_loss_pct(shares) == pytest.approx(worst)


def test_small_steps_never_count_as_a_loss():
    assert slew.worst_loss_pct([0.5, 1.5, 1.0, 1.0]) == pytest.approx(0.0)


def test_shares_fail_on_a_wrong_count_or_no_step():
    with pytest.raises(blocks.RunError):
        slew.settled_shares(np.ones(7), np.zeros(8))
    with pytest.raises(blocks.RunError):
        slew.settled_shares(np.array([0.5, 0.001]), np.zeros(2))


def test_transfer_table_pairs_up_and_down_steps():
    # 0.48 at 0.96 and 0.49 at 0.98 would both have been 0.5 V; 0.675 at 0.9 and 0.705 at 0.94 would have been 0.75
    steps = [0.05, -0.05, 0.25, -0.25, 0.48, -0.49, 0.675, -0.705]
    shares = [1.0, 1.0, 1.0, 1.0, 0.96, 0.98, 0.9, 0.94]
    table = slew.transfer_table(steps, shares)
    assert np.array(table).ravel() == pytest.approx([0.05, 1.0, 0.25, 1.0, 0.5, 0.97, 0.75, 0.92])
    with pytest.raises(blocks.RunError):
        slew.transfer_table(steps[:7], shares[:7])
    with pytest.raises(blocks.RunError):
        slew.transfer_table([0.5, -0.5, 0.25, -0.25], [1, 1, 1, 1])


def test_measure_fails_without_signoff_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises((blocks.RunError, OSError)):
        slew.measure(str(tmp_path))
