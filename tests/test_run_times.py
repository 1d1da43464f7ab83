import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from run_times import bench_times  # noqa: E402


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_known_answers(tmp_path):
    make_run(tmp_path / "cfg/spec/loop/tt", 1000.0, 1010.0)
    make_run(tmp_path / "cfg/spec/loop/ff_hot", 2000.0, 2030.0)
    make_run(tmp_path / "cfg/spec/whole/tt", 5000.0, 5600.0)
    times = bench_times(tmp_path, ["cfg"])
    assert times["cfg/loop"] == (pytest.approx(40.0), 2)
    assert times["cfg/whole"] == (pytest.approx(600.0), 1)


def test_order_of_files_does_not_matter(tmp_path):
    make_run(tmp_path / "cfg/spec/loop/tt", 1010.0, 1000.0)
    assert bench_times(tmp_path, ["cfg"])["cfg/loop"] == (pytest.approx(10.0), 1)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times(tmp_path, ["absent"])


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "cfg/spec/loop/tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x\n")
    with pytest.raises(ValueError):
        bench_times(tmp_path, ["cfg"])
