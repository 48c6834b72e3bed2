"""Tests of the helpers of the loop study."""

import math

import numpy as np
import pytest
import sympy

from hone.loop import simulate, spectrum, study, topology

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


def test_paired_difference_of_two_pairs_and_of_one():
    mean, error = study.paired_difference([1.0, 3.0], [0.0, 1.0])
    print(f"two pairs: mean {mean}, standard error {error}")
    assert (mean, error) == pytest.approx((1.5, 0.5))
    with pytest.raises(ValueError, match="at least two"):
        study.paired_difference([1.0], [0.0])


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


def test_averaged_sndr_of_one_frame_and_of_none():
    assert study.averaged_sndr_db([[1.0, 0.01]]) == pytest.approx(20.0)
    with pytest.raises(ValueError, match="rows of signal and noise"):
        study.averaged_sndr_db(np.zeros((0, 2)))


def test_bench_input_is_one_frame_after_the_lead():
    u = study.bench_input()
    print(f"{u.size} samples, first {u[:3]}")
    assert u.size == study.BENCH_LEAD + study.BENCH_FRAME == 2112
    frame = u[study.BENCH_LEAD:]
    assert np.abs(np.fft.rfft(frame)).argmax() == study.BENCH_BIN
    assert np.abs(frame).max() == pytest.approx(study.BENCH_AMPLITUDE, rel=1e-3)


def test_scatter_section_prints_the_sndr_of_its_frames(monkeypatch, capsys):
    # Shrink the section to three evaluation frames and a grid of two points
    count = 3
    monkeypatch.setattr(study, "EVALUATION_FRAMES", count)
    monkeypatch.setattr(study, "SELECTION_FRAMES", 2)
    monkeypatch.setattr(study, "ZERO_SHARES", (1.0,))
    monkeypatch.setattr(study, "FEEDBACK_RATIOS", (2.0, 2.2))
    study.scatter_section(None)
    printed = capsys.readouterr().out
    print(printed)

    # Work out the figures of the split runs from their frames
    reference = study.Loop("", *study.REFERENCE_POINT)
    evaluation = study.draw(count, study.EVALUATION_SEED, study.start_peaks())
    u = study.bench_input()
    for name, starts, changes in (("random starts, no changes", evaluation.starts, np.ones((count, 3))),
                                  ("start at rest, changes", np.zeros((count, 2)), evaluation.changes)):
        figures = [spectrum.sndr_db(reference.run(u, start, change).bits[study.BENCH_LEAD:],
                                    study.BENCH_FRAME, study.BENCH_BIN, study.OSR)
                   for start, change in zip(starts, changes)]
        assert (f"optimised zeros, {name}: mean {np.mean(figures):.2f} dB, "
                f"sigma {np.std(figures, ddof=1):.2f} dB") in printed


def test_silva_section_loops_have_second_order_noise_shaping(monkeypatch, capsys):
    second_order = (1 - topology.w) ** 2
    silva = topology.silva_steensgaard(*study.SILVA_COEFFICIENTS)
    boser = topology.boser_wooley(*study.BOSER_COEFFICIENTS)
    print(f"Silva-Steensgaard NTF {silva.ntf}, STF {silva.stf}; Boser-Wooley NTF {boser.ntf}")
    assert sympy.simplify(silva.ntf - second_order) == 0
    assert sympy.simplify(silva.stf - 1) == 0
    assert sympy.simplify(boser.ntf - second_order) == 0

    # Print the same NTF in the section, run on two bench frames
    monkeypatch.setattr(study, "SILVA_RUNS", 2)
    study.silva_section(None)
    model = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("linear model"))
    print(model)
    assert f"Silva-Steensgaard with c1 = 2, c2 = 1 has NTF {sympy.factor(second_order)} " in model
    assert f"Boser-Wooley with b = 2 has NTF {sympy.factor(second_order)} " in model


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


@pytest.mark.parametrize("name, loop", [("Boser-Wooley", "boser-wooley"), ("feed-forward", "silva-steensgaard")])
def test_feedforward_variants_run_their_own_loop(name, loop):
    variant = study.Variant(name, loop, 2.2, 0.004, 8)
    u = 0.3 * np.sin(2 * np.pi * np.arange(64) / 16)
    if loop == "boser-wooley":
        expected = simulate.boser_wooley(u, 1.0, 1.0, 2.2, 0.004, levels=8)
    else:
        expected = simulate.silva_steensgaard(u, 1.0, 1.0, 2.2, 1.0, g=0.004, levels=8)
    found = variant.run(u)
    off = variant.run(u, resonator=False)
    print(f"{name}: first bits {found.bits[:8].tolist()}, without the resonator {off.bits[:8].tolist()}")
    assert np.array_equal(found.bits, expected.bits)
    assert np.array_equal(found.states, expected.states)
    assert not np.array_equal(off.states, found.states)


def test_feedforward_variant_shaping_is_the_ntf():
    variant = study.Variant("", "silva-steensgaard", 2.2, 0.004, 2)
    points, signal_bin = 64, 5
    z = np.exp(-2j * np.pi * signal_bin / points)
    hand = abs((1 - 2 * z + 1.004 * z ** 2) / (1 + 0.2 * z + (2 + 0.004 - 2.2) * z ** 2)) ** 2
    found = variant.shaping(points)[signal_bin]
    print(f"|NTF|^2 at bin {signal_bin} of {points}: {found:.6g}, by hand {hand:.6g}")
    assert found == pytest.approx(hand, rel=1e-12)
