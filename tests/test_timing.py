"""Tests of the capture-timing measurement (rx16/timing.py) on made waveforms with known answers, and of the
timing bench's check that its transient reached its end."""
import sys
from pathlib import Path

import numpy as np
import pytest

from rx16 import timing

PS = 1e-12
T = np.arange(0, 1000) * PS          # 1 ps grid, 1 ns


def square(period, rise_at, high, t=T, edge=2 * PS, vdd=1.0):
    """A clock of `period` whose 2 ps edges start at rise_at + k period and `high` later: each
    crosses half way 1 ps after it starts."""
    phase = (t - rise_at) % period
    v = np.clip(phase / edge, 0, 1)
    v = np.where(phase > high, np.clip(1 - (phase - high) / edge, 0, 1), v)
    return vdd * v


def step(at, t=T, edge=2 * PS, up=True):
    v = np.clip((t - at) / edge + 0.5, 0, 1)
    return v if up else 1 - v


def test_edge_pairs_orders_the_two_crossings():
    # rising clock high 60 ps of 100: its complement falls 10 ps after the rise (overlap)
    p = square(100 * PS, 100 * PS, 60 * PS)
    q = square(100 * PS, 160 * PS, 50 * PS)     # rises at 160, falls at 210 = 10 ps after p's rise at 200
    early, late = timing.edge_pairs(T, p, q, 0.5, 150 * PS, 800 * PS)
    assert np.allclose(early[:3], [201 * PS, 301 * PS, 401 * PS], atol=0.2 * PS)
    assert np.allclose(late - early, 10 * PS, atol=0.2 * PS)
    # the other order: the complement falls 8 ps before the rise (underlap); early is then the fall
    q2 = square(100 * PS, 142 * PS, 50 * PS)    # falls at 192
    early2, late2 = timing.edge_pairs(T, p, q2, 0.5, 150 * PS, 800 * PS)
    assert np.allclose(late2[:3], [201 * PS, 301 * PS, 401 * PS], atol=0.2 * PS)
    assert np.allclose(late2 - early2, 8 * PS, atol=0.2 * PS)


def test_edge_pairs_refuses_clocks_that_are_not_a_pair():
    p = square(100 * PS, 100 * PS, 50 * PS)
    with pytest.raises(ValueError):
        timing.edge_pairs(T, p, p, 0.5)               # p never falls near its own rise
    with pytest.raises(ValueError):
        timing.edge_pairs(T, p, np.zeros_like(T), 0.5)  # no edges at all


def test_slack_known_answer():
    early = np.array([200, 300, 400]) * PS
    late = early + 5 * PS
    changes = np.array([160, 240, 380]) * PS     # input changes
    settled = np.array([170, 390]) * PS          # inner node: 10 ps after the 1st change, 10 after the 3rd
    setup, hold = timing.slack(early, late, settled, changes)
    assert setup[0] == pytest.approx(30 * PS)     # 200 - 170
    assert np.all(np.isnan(timing.slack(early, late, settled, [])[0]))   # no input change: no figure
    assert setup[1] == pytest.approx(60 * PS)     # 300 - 240: the inner node never followed it
    assert setup[2] == pytest.approx(10 * PS)     # 400 - 390
    assert hold[0] == pytest.approx(35 * PS)      # 240 - 205
    assert hold[1] == pytest.approx(75 * PS)      # 380 - 305
    assert np.isnan(hold[2])
    assert timing.worst(setup, "s") == pytest.approx(10 * PS)
    assert timing.worst(hold, "h") == pytest.approx(35 * PS)


def test_slack_late_capture_is_negative():
    # the input changes 5 ps before the edge but the inner node only follows 20 ps after it (the
    # master had closed): the flip-flop took it a period late, which must not read as a margin
    early = np.array([200, 300]) * PS
    late = early + 2 * PS
    changes = np.array([150, 195]) * PS
    settled = np.array([160, 220]) * PS
    setup, _ = timing.slack(early, late, settled, changes)
    assert setup[0] == pytest.approx(-20 * PS)
    # an inner node that never followed (a glitch undone): the input's change counts
    setup, _ = timing.slack(early, late, [160 * PS], [150 * PS, 195 * PS, 197 * PS])
    assert setup[0] == pytest.approx(3 * PS)


def test_slack_takes_the_earlier_crossing_for_setup_and_the_later_for_hold():
    # a 20 ps spread between the two clocks costs setup if the spread were taken the other way:
    early = np.array([200 * PS])
    late = np.array([220 * PS])
    setup, hold = timing.slack(early, late, [190 * PS], [185 * PS, 230 * PS])
    assert setup[0] == pytest.approx(10 * PS)     # from the earlier crossing, not 30
    assert hold[0] == pytest.approx(10 * PS)      # from the later crossing, not 30


def test_slack_on_waves_through_all_crossings():
    ck = square(100 * PS, 100 * PS, 50 * PS)
    ckb = 1 - ck
    d = step(262 * PS) * (1 - step(437 * PS))    # rises at 262, falls at 437
    early, late = timing.edge_pairs(T, ck, ckb, 0.5, 150 * PS)
    c = timing.all_crossings(T, d, 0.5)
    assert np.allclose(c, [262 * PS, 437 * PS], atol=0.2 * PS)
    setup, hold = timing.slack(early, late, c, c)
    assert timing.worst(setup, "s") == pytest.approx(39 * PS, abs=0.3 * PS)   # 301 - 262
    assert timing.worst(hold, "h") == pytest.approx(36 * PS, abs=0.3 * PS)    # 437 - 401


def test_slack_refuses_garbled_edges():
    with pytest.raises(ValueError):
        timing.slack([200 * PS, 300 * PS], [195 * PS, 305 * PS], [], [])      # late before early
    with pytest.raises(ValueError):
        timing.slack([300 * PS, 200 * PS], [305 * PS, 205 * PS], [], [])      # not in time order
    with pytest.raises(ValueError):
        timing.slack([200 * PS], [205 * PS, 305 * PS], [], [])                # unpaired
    with pytest.raises(ValueError):
        timing.slack([200 * PS], [205 * PS], [np.nan], [])


def test_worst_refuses_nothing_checked():
    with pytest.raises(ValueError):
        timing.worst([np.nan, np.nan], "stage")


def test_window_slack_known_answer_and_both_orders():
    edges = np.array([500, 1000]) * PS
    changes = np.array([250, 260, 740, 1200]) * PS
    setup, hold = timing.window_slack(edges, changes, 400 * PS)
    assert setup == pytest.approx(np.array([240, 260]) * PS)
    assert hold == pytest.approx(np.array([240, 200]) * PS)
    # the worst is found whichever edge holds it
    setup2, hold2 = timing.window_slack(edges[::-1], changes, 400 * PS)
    assert timing.worst(setup2, "s") == pytest.approx(240 * PS)
    assert timing.worst(hold2, "h") == pytest.approx(200 * PS)


def test_mismatches_known_answer():
    want = [None, None, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1]
    got = np.array([1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1])       # want[4:] with the 3rd bit flipped
    got[2] ^= 1
    bad, n, offset = timing.mismatches(want, got, min_bits=8)
    assert (bad, n, offset) == (1, 12, 4)
    # received starting before expected: negative offset
    bad, n, offset = timing.mismatches(want[6:], np.r_[[1, 1, 1], np.array(want[6:], int)], min_bits=8)
    assert (bad, offset) == (0, -3)


def test_mismatches_counts_a_stale_bit_stream():
    # one slot of each 8-bit word carries its path's previous bit (the LR-1 failure): about half
    # of those slots differ at every alignment, where a whole stream late by 2 is only latency
    rng = np.random.default_rng(1)
    want = [int(b) for b in rng.integers(0, 2, 64)]
    late = np.array(want[:2] + want[:-2])
    assert timing.mismatches(want, late[10:], min_bits=40)[0] == 0
    stale = np.array(want)
    stale[2::8] = np.array(want)[0::8][:stale[2::8].size]
    bad, _, _ = timing.mismatches(want, stale, min_bits=40)
    assert bad == int(np.count_nonzero(stale != np.array(want)))
    assert bad > 2


def test_mismatches_refuses_garbled_input():
    with pytest.raises(ValueError):
        timing.mismatches([1, 0, 2], np.array([1, 0]), min_bits=1)
    with pytest.raises(ValueError):
        timing.mismatches([1, 0], np.array([]), min_bits=1)
    with pytest.raises(ValueError):
        timing.mismatches([1, 0], np.array([1, 0]), min_bits=5)


def test_dfe_bits_known_answer():
    # slicers agree: that bit; disagree: +h1 slicer after a 1, -h1 slicer after a 0
    dh = [0, 1, 0, 0, 1, 0]
    dl = [1, 1, 1, 0, 1, 1]
    assert timing.dfe_bits(dh, dl) == [None, 1, 0, 0, 1, 0]
    # the two slicers swapped give other bits (a swapped select would show)
    assert timing.dfe_bits(dl, dh) != timing.dfe_bits(dh, dl)


def test_dfe_bits_refuses_garbled_input():
    with pytest.raises(ValueError):
        timing.dfe_bits([0, 1], [1])
    with pytest.raises(ValueError):
        timing.dfe_bits([0, 2], [1, 1])


def test_duty_known_square_waves():
    # 40 ps high of 100: 40.0 %, not 60 (a swapped rise and fall would read 60)
    assert timing.duty_pct(T, square(100 * PS, 100 * PS, 40 * PS), 0.5, 150 * PS) == pytest.approx(40.0, abs=0.05)
    assert timing.duty_pct(T, square(100 * PS, 100 * PS, 60 * PS), 0.5) == pytest.approx(60.0, abs=0.05)
    # its complement reads the rest of the period
    assert timing.duty_pct(T, 1 - square(100 * PS, 100 * PS, 40 * PS), 0.5) == pytest.approx(60.0, abs=0.05)


def test_duty_and_spacing_worst_both_ways():
    # cycles of 47 and 51 %: the worst is 47 (below); cycles of 49 and 53: 53 (above)
    assert timing.farthest([50.2, 47.0, 51.0], 50, "duty") == pytest.approx(47.0)
    assert timing.farthest([49.0, 53.0, 50.1], 50, "duty") == pytest.approx(53.0)
    # on a wave whose second cycle is longer high: that cycle sets the figure
    v = np.where(T < 300 * PS, square(100 * PS, 100 * PS, 48 * PS), square(100 * PS, 100 * PS, 55 * PS))
    d = timing.duty_pct(T, v, 0.5, 150 * PS)
    assert timing.farthest(d, 50, "duty") == pytest.approx(55.0, abs=0.05)
    assert np.min(d) == pytest.approx(48.0, abs=0.05)


def test_fall_spacing_known_answer_and_argument_order():
    ck0 = square(100 * PS, 100 * PS, 50 * PS)              # falls at 151, 251, ...
    ck180 = square(100 * PS, 140 * PS, 50 * PS)            # falls at 191, 291, ...: 40 ps after ck0's
    s = timing.fall_spacing(T, ck0, ck180, 0.5, 120 * PS)
    assert np.allclose(s, 40 * PS, atol=0.2 * PS)
    # taken the other way round it is the rest of the period
    assert np.allclose(timing.fall_spacing(T, ck180, ck0, 0.5, 120 * PS), 60 * PS, atol=0.2 * PS)
    # one ck180 fall later than the rest: the worst is that one, above or below half a period
    late = np.where((T > 380 * PS) & (T < 420 * PS), 1.0, ck180)     # its fall at 391 moves to 419.5
    assert timing.farthest(timing.fall_spacing(T, ck0, late, 0.5, 120 * PS), 50 * PS, "spacing") == \
        pytest.approx(68.5 * PS, abs=0.3 * PS)                       # after ck0's fall at 351
    # or earlier, the nearest to ck0's: ck180 already low from 370 ps (its fall at 369.5)
    early = np.where((T >= 370 * PS) & (T < 400 * PS), 0.0, ck180)
    s = timing.fall_spacing(T, ck0, early, 0.5, 120 * PS)
    assert timing.farthest(s, 50 * PS, "spacing") == pytest.approx(18.5 * PS, abs=0.3 * PS)
    # a missing ck180 fall reads as a spacing over the period, not as a pass
    gone = np.where((T > 380 * PS) & (T < 500 * PS), 1.0, ck180)
    assert np.max(timing.fall_spacing(T, ck0, gone, 0.5, 120 * PS)) > 100 * PS


def test_duty_and_spacing_refuse_missing_or_garbled_input():
    ck = square(100 * PS, 100 * PS, 50 * PS)
    with pytest.raises(ValueError):
        timing.duty_pct(T, np.zeros_like(T), 0.5)               # no edges
    with pytest.raises(ValueError):
        timing.duty_pct(T, ck, 0.5, 900 * PS)                   # no whole cycle after t_from
    with pytest.raises(ValueError):
        timing.duty_pct(T, ck[:-1], 0.5)                        # lengths differ
    with pytest.raises(ValueError):
        timing.duty_pct(T, np.where(T > 500 * PS, np.nan, ck), 0.5)
    with pytest.raises(ValueError):
        timing.duty_pct(T[::-1], ck, 0.5)                       # time runs backwards
    with pytest.raises(ValueError):
        timing.fall_spacing(T, ck, np.ones_like(T), 0.5)        # the second clock never falls
    with pytest.raises(ValueError):
        timing.farthest([np.nan], 50, "duty")
    with pytest.raises(ValueError):
        timing.farthest([], 50, "duty")


def test_bench_refuses_a_transient_that_stopped_early():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import timing as bench
    end = 5.07e-9
    bench.check_end("No. of Data Rows : 2830\n", end)                       # a clean run
    # the last point taken at TSTOP, then one more step refused: the run is complete
    bench.check_end('doAnalyses: TRAN:  Timestep too small; time = 5.07e-09, timestep = 2.5e-24: '
                    'trouble with node "ene#branch"\nrun simulation(s) aborted\n', end)
    with pytest.raises(bench.BenchError):                                   # stopped in mid-run
        bench.check_end('doAnalyses: TRAN:  Timestep too small; time = 3.1415e-09, timestep = 2.5e-24: '
                        'trouble with node "x"\nrun simulation(s) aborted\n', end)
    with pytest.raises(bench.BenchError):                                   # aborted, no time named
        bench.check_end("run simulation(s) aborted\n", end)
