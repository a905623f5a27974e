"""cdr_mm's code override alone in Icarus (tests/tb/cdr_mm_walk_tb.sv): the phase walks to the
target one code a clk1g cycle the shorter way round, 127 <-> 0 being one code, holds there, takes
a new target written while walking, stays where it is when cleared, and the loop goes on from
there; reset gives code 0. Fails, never skips, when Icarus is missing or its run fails."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def walk(start, target, n):
    """The codes of n cycles walking from start to target: a code a cycle the shorter way round
    (64 away: down, as cdr_mm takes it), then held."""
    codes, pc = [], start
    for _ in range(n):
        to_go = (target - pc) % 128
        pc = pc if to_go == 0 else (pc - 1) % 128 if to_go >= 64 else (pc + 1) % 128
        codes.append(pc)
    return codes


def circular_step(a, b):
    return min((a - b) % 128, (b - a) % 128)


@pytest.fixture(scope="module")
def segments(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    out = tmp_path_factory.mktemp("cdr_walk") / "walk.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "cdr_mm_walk_tb", "-o", str(out),
                           str(ROOT / "rtl" / "cdr_mm.sv"), str(ROOT / "tests" / "tb" / "cdr_mm_walk_tb.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    seg, name = {}, None
    for line in done.stdout.splitlines():
        parts = line.split()
        if parts[:1] == ["seg"]:
            name = parts[1]
            seg[name] = []
        elif parts[:1] == ["pc"]:
            seg[name].append((int(parts[1]), int(parts[3])))
    assert "done" in done.stdout.splitlines(), done.stdout
    return {k: ([p for p, _ in v], [f for _, f in v]) for k, v in seg.items()}


def test_the_known_walks_are_what_the_helper_works_out():
    assert walk(106, 0, 24) == list(range(107, 128)) + [0, 0, 0]
    assert walk(0, 106, 24) == list(range(127, 105, -1)) + [106, 106]
    assert walk(10, 12, 4) == [11, 12, 12, 12]


def test_from_106_to_0_the_short_way_through_127_then_held(segments):
    pcs, _ = segments["to0"]
    assert pcs == list(range(107, 128)) + [0] * 9      # 22 codes up, 127 -> 0 one of them


def test_from_reset_to_106_down_through_127(segments):
    assert segments["reset"][0] == [0, 0, 0]
    assert segments["to106"][0] == list(range(127, 105, -1)) + [106] * 8


def test_a_target_written_while_walking_turns_the_walk(segments):
    assert segments["to40"][0] == list(range(1, 11))
    pcs, _ = segments["to100"]
    assert pcs == walk(10, 100, 45)
    assert pcs[:12] == [9, 8, 7, 6, 5, 4, 3, 2, 1, 0, 127, 126]   # down through 0: 38 codes, not 90


def test_a_target_64_away_is_walked_one_way(segments):
    assert segments["to36"][0] == list(range(99, 35, -1)) + [36] * 6
    start = segments["walk_tracking"][0][-1]
    assert segments["to_far"][0] == [(start - k) % 128 for k in range(1, 11)]


def test_cleared_the_phase_stays(segments):
    assert segments["to50"][0] == [37, 38, 39, 40, 41]
    assert segments["cleared"][0] == [41] * 20


def test_the_loop_is_held_while_walking_and_goes_on_from_there_when_cleared(segments):
    pcs, freqs = segments["held"]
    assert pcs == [41] * 40 and freqs == [0] * 40          # ki push of 126 a cycle not taken
    pcs, freqs = segments["loop"]
    assert pcs[0] == 41 and pcs[-1] > 41
    assert all(b - a in (0, 1) for a, b in zip(pcs, pcs[1:]))
    assert freqs == [126 * (k + 1) for k in range(60)]      # floor(255 * 127 / 256) a cycle
    pcs, freqs = segments["walk_tracking"]
    start = segments["loop"][0][-1]
    assert pcs == walk(start, (start + 40) % 128, 50)
    assert freqs == [segments["loop"][1][-1]] * 50


def test_reset_gives_code_0_and_the_walk_starts_from_it(segments):
    assert segments["in_reset"][0] == [0, 0, 0]
    assert segments["after_reset"][0] == [127, 126, 126, 126, 126, 126]


def test_never_more_than_one_code_a_cycle_but_at_reset(segments):
    order = ["reset", "to106", "to0", "to40", "to100", "to36", "to50", "cleared", "held", "loop",
             "walk_tracking", "to_far"]
    trace = [pc for name in order for pc in segments[name][0]]
    assert len(trace) > 300
    assert max(circular_step(a, b) for a, b in zip(trace, trace[1:])) == 1
