# ==============================================================================
# test_bench_times.py    Run and fault times from known log stamps
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import bench_times as times  # noqa: E402

T0 = 1.8e9


def command(folder, name, start, seconds, stamps):
    """NAME.log.cmd and NAME.log in folder, the command started at start and its log last
    written seconds later."""
    os.makedirs(folder, exist_ok=True)
    for suffix in (".log.cmd", ".log"):
        with open(os.path.join(folder, name + suffix), "w") as handle:
            handle.write("x\n")
    stamps[os.path.join(folder, name + ".log")] = (start, start + seconds)


def deck_run(folder, start, simulate, post, stamps, wait=0.0):
    """A deck run whose post starts `wait` after the simulation ends."""
    command(folder, "run", start, simulate, stamps)
    command(folder, "post", start + simulate + wait, post, stamps)


def fixed(stamps):
    return lambda paths: {path: stamps[path] for path in paths}


# ==============================================================================
# Bench runs
# ==============================================================================

@pytest.mark.parametrize("order", [(10.0, 40.0), (40.0, 10.0)])
def test_bench_mean_and_longest_in_both_orders(tmp_path, order):
    stamps = {}
    for index, seconds in enumerate(order):
        deck_run(tmp_path / "spec" / "startup" / f"tt_code_{index}", T0, seconds, 0.5, stamps)
    lines = times.report(str(tmp_path), fixed(stamps))
    assert lines[1].split() == ["startup", "2", "25.5", "40.5", "51.0"]


def test_queued_post_is_not_counted(tmp_path):
    # the post waited 200 s for a core after its simulation ended
    stamps = {}
    deck_run(tmp_path / "spec" / "startup" / "ff_hot_code_3", T0, 28.0, 0.25, stamps, wait=200.0)
    lines = times.report(str(tmp_path), fixed(stamps))
    assert lines[1].split()[2:4] == ["28.2", "28.2"]


def test_real_file_stamps(tmp_path):
    # the deck is written 100 s before the simulation starts
    folder = tmp_path / "spec" / "tuning" / "tt"
    folder.mkdir(parents=True)
    for name in ("run.sp", "run.log.cmd", "run.log", "post.log.cmd", "post.log"):
        (folder / name).write_text("x\n")
    for name, stamp in (("run.sp", T0 - 100), ("run.log.cmd", T0), ("run.log", T0 + 184),
                        ("post.log.cmd", T0 + 184), ("post.log", T0 + 185)):
        os.utime(folder / name, (stamp, stamp))
    lines = times.report(str(tmp_path))
    assert lines[1].split()[:3] == ["tuning", "1", "185.0"]


# ==============================================================================
# Faults
# ==============================================================================

def test_fault_wall_and_reruns(tmp_path):
    stamps = {}
    fault = tmp_path / "faults" / "fault_msb_gate"
    command(fault, "patch", T0, 0.1, stamps)
    command(fault, "build", T0 + 0.1, 12.0, stamps)
    command(fault, "run", T0 + 12.1, 1561.0, stamps)
    for index, (corner, seconds) in enumerate((("tt", 196.0), ("ff_hot", 1060.0))):
        deck_run(fault / "run" / "spec" / "tuning" / corner, T0 + 20 + 300 * index, seconds, 0.5, stamps)
    command(tmp_path / "faults" / "coil_b_swapped_coupling", "run", T0, 12.3, stamps)
    lines = times.report(str(tmp_path), fixed(stamps))
    assert lines[0] == "no spec runs"
    assert lines[3].split() == ["coil_b_swapped_coupling", "12.3", "none"]
    assert lines[4].split() == ["fault_msb_gate", "1573.1", "tuning", "2", "runs", "1257.0", "s"]


# ==============================================================================
# Missing and garbled input
# ==============================================================================

def test_missing_folder_fails(tmp_path, capsys):
    assert times.main(str(tmp_path / "absent")) == 1
    assert "no spec runs or faults" in capsys.readouterr().err


def test_command_that_never_started_fails(tmp_path):
    folder = tmp_path / "spec" / "startup" / "tt_code_0"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(times.TimesError, match="run.log never started"):
        times.report(str(tmp_path), fixed({}))


def test_run_folder_without_commands_fails(tmp_path):
    (tmp_path / "spec" / "startup" / "tt_code_0").mkdir(parents=True)
    with pytest.raises(times.TimesError, match="no command ran"):
        times.report(str(tmp_path), fixed({}))


def test_log_written_before_its_command_started_fails(tmp_path):
    stamps = {}
    command(tmp_path / "spec" / "startup" / "tt_code_0", "run", T0, -5.0, stamps)
    with pytest.raises(times.TimesError, match="before its command started"):
        times.report(str(tmp_path), fixed(stamps))


def test_log_without_its_command_file_fails(tmp_path):
    folder = tmp_path / "runs"
    folder.mkdir()
    (folder / "run.log").write_text("x\n")
    with pytest.raises(times.TimesError, match="no time for"):
        times.file_stamps([str(folder / "run.log")])


def test_missing_log_fails(tmp_path):
    with pytest.raises(times.TimesError, match="no time for"):
        times.file_stamps([str(tmp_path / "gone.log")])
