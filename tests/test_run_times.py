"""Short tests of the run-time summary."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import run_times  # noqa: E402

START = 1_700_000_000.0


def make_run(root, relative, seconds, command="run.log.cmd"):
    folder = root / relative
    folder.mkdir(parents=True)
    for name, at in ((command, START), ("run.log", START + seconds / 2), ("wave.txt", START + seconds)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (at, at))
    return folder


def test_known_times(tmp_path):
    make_run(tmp_path, "tsense/spec/top/tt", 600)
    make_run(tmp_path, "tsense/spec/top/ff_hot", 420)
    make_run(tmp_path, "tsense/spec/model/tt_sample_1", 30, "command.log.cmd")
    make_run(tmp_path, "tsense/faults/pnp_unit8_on_e1/run/spec/model/tt_sample_1", 45, "command.log.cmd")
    rows = run_times.summarise(tmp_path)
    assert rows[("tsense", "sign-off", "top")] == (2, 1020, 600)
    assert rows[("tsense", "sign-off", "model")] == (1, 30, 30)
    assert rows[("tsense", "pnp_unit8_on_e1", "model")] == (1, 45, 45)


@pytest.mark.parametrize("order", [(120, 900), (900, 120)])
def test_longest_in_either_order(tmp_path, order):
    for index, seconds in enumerate(order):
        make_run(tmp_path, f"tsense/spec/offset/tt_sample_{index + 1}", seconds)
    assert run_times.summarise(tmp_path)[("tsense", "sign-off", "offset")] == (2, 1020, 900)


def test_missing_or_empty_root_fails(tmp_path):
    with pytest.raises(run_times.TimesError):
        run_times.summarise(tmp_path / "none")
    with pytest.raises(run_times.TimesError):
        run_times.summarise(tmp_path)
    assert run_times.main([str(tmp_path)]) == 1


def test_logs_outside_a_bench_are_left_out(tmp_path):
    make_run(tmp_path, "tsense/faults/seq_chop_order", 300)
    with pytest.raises(run_times.TimesError):
        run_times.summarise(tmp_path)
    make_run(tmp_path, "tsense/faults/seq_chop_order/run/spec/seq_bench/tt", 200, "command.log.cmd")
    assert run_times.summarise(tmp_path) == {("tsense", "seq_chop_order", "seq_bench"): (1, 200, 200)}
