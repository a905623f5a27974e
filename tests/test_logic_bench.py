"""The logic bench's reading and judging (benches/logic.py), on known outputs and made-up pulses."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logic  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases"
# a DAC of exactly 1.25 mV a code about 256, and the true pulse of the samples below
TABLE = {"codes": np.array([0, 256, 511]), "v": np.array([-0.32, 0.0, 0.31875])}
H0, H1, HM1 = 0.15, 0.02, 0.005


def test_a_known_output_reads_back():
    values, fails = logic.parse_run((CASES / "logic_run_train.txt").read_text())
    assert fails == []
    assert values["locked_us"] == pytest.approx(4.5371)
    assert values["prbs_bits"] == 64512 and values["dlev_code"] == pytest.approx(127.238)
    assert values["h1_code"] == pytest.approx(19.619) and values["trim_dle"] == 253


def test_a_garbled_line_fails():
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_run((CASES / "logic_run_garbled.txt").read_text())


def test_a_run_with_no_end_fails():
    with pytest.raises(logic.BenchError, match="end"):
        logic.parse_run((CASES / "logic_run_unended.txt").read_text())


def test_a_name_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_run("flag = 1\nflag = 0\nend\n")


def test_the_cases_own_failures_are_kept():
    values, fails = logic.parse_run("fail: override: pc 3 after 5 cycles, at 85 expected\nreg_checks = 55\n"
                                    "reg_fails = 1\nend\n")
    f, _ = logic.judge_regs(values, fails)
    assert f == ["override: pc 3 after 5 cycles, at 85 expected"]
    values["reg_checks"] = 47                                   # a check left out
    assert len(logic.judge_regs(values, fails)[0]) == 2


def test_a_missing_parameter_file_fails_with_no_figure(tmp_path, capsys):
    assert logic.main(["--params", str(tmp_path / "none.svh"), "--dir", str(tmp_path / "run")]) == 1
    out = capsys.readouterr()
    assert "failures" not in out.out and "cases" not in out.out
    assert "parameter file" in out.err


def test_the_dac_table_reads_from_a_parameter_file():
    text = (CASES / "model_params_unit.svh").read_text()
    table = logic.dac_table(text)
    codes, volts = table["codes"], table["v"]
    assert codes.size == volts.size >= 2
    with pytest.raises(logic.BenchError):
        logic.dac_table(text.replace("DAC_CODE", "DAC_KODE"))


def samples_for(shift, n=2048, h0=H0, h1=H1):
    """Held samples of PRBS7 through h(-1), h0, h1, starting at bit `shift` of the period."""
    b = 2.0 * np.array(prbs7(127)) - 1
    k = np.arange(n) + shift
    return h0 * b[k % 127] + h1 * b[(k - 1) % 127] + HM1 * b[(k + 1) % 127]


@pytest.mark.parametrize("shift", [0, 5, 126])
def test_the_pulse_cursors_at_any_alignment(shift):
    h0, h1 = logic.pulse_cursors(samples_for(shift))
    assert h0 == pytest.approx(H0, abs=1e-9) and h1 == pytest.approx(H1, abs=1e-9)


def test_samples_that_follow_no_bits_fail():
    noise = np.random.default_rng(1).normal(0, 0.1, 2048)
    with pytest.raises(logic.BenchError, match="alignment"):
        logic.pulse_cursors(noise)


def write_samples(folder, values):
    rows = [f"{i % 2} {i * 62.5e-12:.6e} {v:.9e}" for i, v in enumerate(values)]
    (folder / "samples.txt").write_text("\n".join(rows + ["# end 1e-6"]) + "\n")


def train_values(dlev, h1):
    values, _ = logic.parse_run((CASES / "logic_run_train.txt").read_text())
    values.update(dlev_code=dlev, h1_code=h1, trim_dhe=256, trim_dle=256, trim_ee=256)
    return values


def test_train_passes_at_the_pulse_and_fails_at_twice_it(tmp_path):
    write_samples(tmp_path, samples_for(3))
    f, fig = logic.judge_train(train_values(120, 16), [], TABLE, tmp_path)      # 150 mV, 20 mV
    assert f == [] and fig["train_dlev_mv"] == pytest.approx(150.0) and fig["train_h1_mv"] == pytest.approx(20.0)
    f, _ = logic.judge_train(train_values(60, 16), [], TABLE, tmp_path)         # dLev half of h0
    assert any("dLev" in x for x in f)
    f, _ = logic.judge_train(train_values(120, 32), [], TABLE, tmp_path)        # h1 twice
    assert any("h1" in x for x in f)
    f, _ = logic.judge_train(train_values(120, -16), [], TABLE, tmp_path)       # h1 of the wrong sign
    assert any("h1" in x for x in f)


def test_train_fails_late_flagged_or_with_errors(tmp_path):
    write_samples(tmp_path, samples_for(3))
    for change, word in ((dict(locked_us=20.5), "locked at"), (dict(flag=1), "flag"),
                         (dict(prbs_errors=1), "PRBS"), (dict(prbs_bits=1000), "PRBS")):
        values = train_values(120, 16)
        values.update(change)
        f, _ = logic.judge_train(values, [], TABLE, tmp_path)
        assert any(word in x for x in f), change
    values = train_values(120, 16)
    values["locked_us"] = -1e6
    f, _ = logic.judge_train(values, [], TABLE, tmp_path)
    assert f == ["no lock"]


def test_lossy_passes_on_the_known_output_and_fails_on_a_lock_or_a_moving_pin():
    values, fails = logic.parse_run((CASES / "logic_run_lossy.txt").read_text())
    f, fig, flag = logic.judge_lossy(values, fails)
    assert f == [] and flag == 1 and fig["lossy_flag_us"] == pytest.approx(17.121)
    for change in (dict(ever_locked=1), dict(flag=0, status_flag_lossy=0), dict(moves_after_flag=3), dict(state=3)):
        bad = dict(values, **change)
        f, _, flag = logic.judge_lossy(bad, [])
        assert f, change
        if "ever_locked" in change or "flag" in change:
            assert flag == 0


def test_prbs_counts_exactly():
    base = dict(locked_us=4.5, prbs_before=0, prbs_injected=40, prbs_counted=40, locked_end=1)
    assert logic.judge_prbs(base, [])[0] == []
    for counted in (39, 41, 80, 20):
        assert logic.judge_prbs(dict(base, prbs_counted=counted), [])[0]
    assert logic.judge_prbs(dict(base, prbs_before=2), [])[0]


def test_a_case_with_a_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="prbs_counted"):
        logic.judge_prbs(dict(locked_us=4.5, prbs_before=0, prbs_injected=40, locked_end=1), [])


def test_dlev_and_h1_come_from_the_error_thresholds_not_the_data_slicers(tmp_path):
    # a DAC that steps back just above its mid code, where the data slicers sit: dLev and h1 are
    # the error slicer's, unchanged; the data slicer's +h1 at code 272 reads 17.3 mV, not 20
    bent = {"codes": np.array([0, 256, 258, 300, 511]), "v": np.array([-0.32, 0.0, -0.0015, 0.055, 0.31875])}
    straight = {"codes": np.array([0, 256, 300, 511]), "v": np.array([-0.32, 0.0, 0.055, 0.31875])}
    write_samples(tmp_path, samples_for(3))
    f_b, fig_b = logic.judge_train(train_values(120, 16), [], bent, tmp_path)
    f_s, fig_s = logic.judge_train(train_values(120, 16), [], straight, tmp_path)
    assert fig_b["train_dlev_mv"] == pytest.approx(fig_s["train_dlev_mv"])
    assert fig_b["train_h1_mv"] == pytest.approx(fig_s["train_h1_mv"])
    assert fig_s["train_data_plus_h1_mv"] == pytest.approx(20.0)
    assert fig_b["train_data_plus_h1_mv"] == pytest.approx(17.0 + 1 / 3)


def test_sat_passes_frozen_below_the_end_and_fails_clamped_or_locked():
    base = dict(flag=1, ever_locked=0, status_lms_sat=1, status_flag_lossy=1, trim_ee=415, trim_eo=415,
                ee_max=506, ee_min=415)
    assert logic.judge_sat(base, [])[0] == []
    for change in (dict(ee_max=511), dict(ee_min=3), dict(status_lms_sat=0), dict(ever_locked=1),
                   dict(flag=0), dict(trim_ee=256)):
        assert logic.judge_sat(dict(base, **change), [])[0], change


def test_the_slow_dac_parameters_are_one_and_a_half_times_the_slow_corner():
    text = (CASES / "model_params_unit.svh").read_text()
    slow = logic.slow_dac(text)
    tau = float(re.search(r"DAC_TAU = ([-+0-9.eE]+);", slow).group(1))
    assert tau == pytest.approx(1.5 * 0.435e-9)
    assert slow.replace(re.search(r"DAC_TAU = [^;]+;", slow).group(0), "") == \
        text.replace(re.search(r"DAC_TAU = [^;]+;", text).group(0), "")       # nothing else changed
    with pytest.raises(logic.BenchError, match="DAC_TAU"):
        logic.slow_dac(text.replace("DAC_TAU", "DAC_TOW"))


PINS = dict(pc_cycles=16030, pc_jumps=0, walk_cycles=247, walk_errors=0)


def test_the_pins_pass_unmoved_and_fail_on_a_jump_or_a_wrong_walk():
    assert logic.judge_pins(PINS, "override")[0] == []
    assert logic.judge_pins(dict(PINS, walk_cycles=0), "train")[0] == []      # no override in training
    for change, word in ((dict(pc_jumps=1), "more than one code"), (dict(walk_errors=2), "walk"),
                         (dict(pc_cycles=499), "watched"), (dict(walk_cycles=199), "walk")):
        f, _ = logic.judge_pins(dict(PINS, **change), "regs")
        assert len(f) == 1 and word in f[0], change


def test_the_pins_unwatched_fail_and_a_missing_count_is_no_figure():
    assert logic.judge_pins(dict(PINS, pc_cycles=0, walk_cycles=0), "sat")[0]
    with pytest.raises(logic.BenchError, match="pc_jumps"):
        logic.judge_pins({k: v for k, v in PINS.items() if k != "pc_jumps"}, "train")


def test_override_passes_on_the_known_output():
    values, fails = logic.parse_run((CASES / "logic_run_override.txt").read_text())
    f, fig = logic.judge_override(values, fails)
    assert f == [] and fig["override_restart_lock_us"] == pytest.approx(4.5155)
    assert logic.judge_pins(values, "override")[0] == []


def test_override_fails_the_long_way_no_relock_or_a_loop_that_left():
    values, _ = logic.parse_run((CASES / "logic_run_override.txt").read_text())
    for change in (dict(walk_106_to_0_cycles=106), dict(walk_106_to_0_cycles=21), dict(restart_lock_us=-1),
                   dict(retrain_lock_us=20.5), dict(ovr_checks=10), dict(loop_pc=100), dict(locked_us=21)):
        assert logic.judge_override(dict(values, **change), [])[0], change
    assert logic.judge_override(dict(values, locked_us=-1e6), [])[0] == ["no lock"]


@pytest.mark.parametrize("lock, loop, apart", [(127, 1, 2), (1, 127, 2), (1, 4, 3), (4, 1, 3), (1, 5, 4), (5, 1, 4),
                                               (120, 1, 9), (1, 120, 9)])
def test_the_loop_back_to_its_lock_is_counted_round_the_circle(lock, loop, apart):
    values, _ = logic.parse_run((CASES / "logic_run_override.txt").read_text())
    f, _ = logic.judge_override(dict(values, lock_pc=lock, loop_pc=loop), [])
    assert bool(f) == (apart > logic.LOOP_BACK)


def test_a_jump_on_the_pc_pins_fires_the_assertion(tmp_path):
    """The planted bug (tests/faults/logic_pc_override_jumps.patch: the pins from PC_OVR at once)
    on a copy: the register case's override jumps the pins and the bench fails it."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    for part in ("rtl", "model", "benches", "rx16"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "logic_pc_override_jumps.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, str(copy / "benches" / "logic.py"), "--case", "regs", "--dir",
                           str(tmp_path / "run")], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    out = done.stdout.splitlines()
    jumps = [int(x.split("=")[1]) for x in out if x.startswith("pc_jumps = ")]
    assert len(jumps) == 1 and jumps[0] > 0, done.stdout
    assert "failures = 1" in out, done.stdout
    verdict = [x for x in out if x.startswith("# case regs: ")]
    assert len(verdict) == 1 and "more than one code" in verdict[0], done.stdout
    assert "jumped 0 -> 36" in (tmp_path / "run" / "regs" / "run.log").read_text()   # RZ-5's jump
