import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from logic import logic_figures, run  # noqa: E402
from waves import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_known_logs():
    assert logic_figures(read("logic_pass.log")) == {"failures": 0, "unknown_outputs": 0}
    assert logic_figures(read("logic_fail.log")) == {"failures": 2, "unknown_outputs": 488}


def test_figures_are_not_swapped():
    text = "unknown_outputs = 7\nfailures = 0\n"
    assert logic_figures(text) == {"failures": 0, "unknown_outputs": 7}


@pytest.mark.parametrize("name", ["logic_missing.log", "logic_garbled.log", "logic_uncounted.log"])
def test_bad_logs_fail(name):
    with pytest.raises(MeasureError):
        logic_figures(read(name))


@pytest.mark.parametrize("text", ["", "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
                                  "failures = -1\nunknown_outputs = 0\n", "failures = 0.5\nunknown_outputs = 0\n"])
def test_empty_repeated_or_negative_fail(text):
    with pytest.raises(MeasureError):
        logic_figures(text)


def test_tool_failure_and_time_limit(tmp_path):
    with pytest.raises(MeasureError):
        run(["false"], tmp_path, "false.log")
    with pytest.raises(MeasureError):
        run(["sleep", "5"], tmp_path, "sleep.log", limit=0.2)
    with pytest.raises(MeasureError):
        run(["no_such_simulator"], tmp_path, "missing.log")
