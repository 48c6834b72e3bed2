"""Tests of the helpers of the loop study."""

import math

import numpy as np
import pytest

from hone.loop import study

# Five frames around the row limit, unsorted
FRAMES = [59.0, 56.0, 58.0, 60.0, 57.0]


def test_scatter_statistics_of_fixed_frames():
    statistics = study.scatter_statistics(FRAMES, limit=58.0)
    print(statistics)
    assert statistics.count == 5
    assert statistics.mean == pytest.approx(58.0)
    assert statistics.sigma == pytest.approx(math.sqrt(2.5))
    # Interpolate the 1st percentile 4 % of the way from 56 to 57
    assert statistics.percentile_1 == pytest.approx(56.04)
    assert statistics.pass_share == pytest.approx(0.6)


def test_pass_share_at_and_just_below_the_limit():
    at_limit = study.scatter_statistics([58.0, 50.0], limit=58.0)
    below = study.scatter_statistics([57.999, 50.0], limit=58.0)
    print(f"58.000 dB passes in {at_limit.pass_share:.0%}, 57.999 dB in {below.pass_share:.0%}")
    assert at_limit.pass_share == 0.5
    assert below.pass_share == 0.0


@pytest.mark.parametrize("values", [[], [59.0], [59.0, math.nan], [[59.0, 58.0]]],
                         ids=["empty", "one", "nan", "two-dimensional"])
def test_scatter_statistics_refuses_bad_frames(values):
    with pytest.raises(ValueError) as error:
        study.scatter_statistics(values)
    print(error.value)


@pytest.mark.parametrize("means", [{(1.0, 2.0): 59.1, (1.1, 2.2): 59.4},
                                   {(1.1, 2.2): 59.4, (1.0, 2.0): 59.1}],
                         ids=["greatest-last", "greatest-first"])
def test_greatest_mean_in_both_orders(means):
    chosen = study.greatest_mean(means)
    print(f"{means} -> {chosen}")
    assert chosen == (1.1, 2.2)


@pytest.mark.parametrize("means", [{}, {(1.0, 2.0): 59.1, (1.1, 2.2): math.nan}], ids=["empty", "nan"])
def test_greatest_mean_refuses_a_bad_grid(means):
    with pytest.raises(ValueError) as error:
        study.greatest_mean(means)
    print(error.value)


def test_paired_difference():
    mean, error = study.paired_difference([1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 1.0, 1.0])
    print(f"mean {mean}, standard error {error}")
    assert mean == pytest.approx(2.0)
    assert error == pytest.approx(math.sqrt(2 / 3) / 2)
    with pytest.raises(ValueError):
        study.paired_difference([1.0, 2.0, 3.0], [1.0, 2.0])


def test_all_corners_pass():
    print(f"0.9 per frame -> {study.all_corners_pass(0.9):.3f} at three corners")
    assert study.all_corners_pass(0.9) == pytest.approx(0.729)
    with pytest.raises(ValueError):
        study.all_corners_pass(1.2)


def test_averaged_sndr_sums_powers_not_decibels():
    # Frames of 20 dB and 10 dB average to 12.6 dB, not to 15 dB
    averaged = study.averaged_sndr_db([[1.0, 0.01], [1.0, 0.1]])
    print(f"averaged {averaged:.3f} dB")
    assert averaged == pytest.approx(10 * math.log10(2 / 0.11))
    with pytest.raises(ValueError):
        study.averaged_sndr_db([[1.0, 0.0]])


def test_draws_repeat_with_the_seed():
    peaks = np.array([2.0, 4.0])
    first, second = study.draw(50, 7, peaks), study.draw(50, 7, peaks)
    print(f"starts up to {np.abs(first.starts).max(axis=0)}, changes sigma {first.changes.std():.4f}")
    assert np.array_equal(first.starts, second.starts)
    assert np.array_equal(first.changes, second.changes)
    assert np.all(np.abs(first.starts) <= peaks)
    assert np.all(np.abs(first.changes - 1) < 0.05)


def test_lecture_denominator_ratio():
    gamma = study.Loop("", 1.0, 2.0).resonator_gain
    ratio = study.lecture_denominator_ratio()
    print(f"gamma {gamma:.6f}, r {ratio:.6f}")
    assert ratio == pytest.approx(1.5 / (0.66 - gamma))


@pytest.mark.parametrize("argv", [["nosuch"], [], ["amplitude", "nosuch"]],
                         ids=["unknown", "none", "one-unknown"])
def test_bad_section_fails(argv, capsys):
    with pytest.raises(SystemExit) as exit_code:
        study.main(argv)
    printed = capsys.readouterr()
    print(printed.err)
    assert exit_code.value.code == 2
    assert printed.out == ""
