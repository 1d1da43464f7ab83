import itertools
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from drop_share import (CompareError, compare, corner_of, count_distribution, main, model_shares,  # noqa: E402
                        two_sided, whole_counts)

RUN = Path(__file__).parent / "cases" / "drop_run"
CASE_DROPS = {"tt": 0, "ss_cold": 0, "ff_hot": 2, "tt_sample_1": 2, "tt_sample_2": 1, "tt_sample_3": 0, "tt_sample_4": 1}


def test_corner_of_run_names():
    assert corner_of("tt") == "tt"
    assert corner_of("ss_cold") == "ss_cold"
    assert corner_of("tt_sample_3") == "tt"
    assert corner_of("ss_cold_sample_12") == "ss_cold"


def test_distribution_against_enumeration():
    # two runs of three windows at 10 % and 40 %, every outcome enumerated
    windows, shares = [3, 3], [0.1, 0.4]
    exact = np.zeros(7)
    for outcome in itertools.product([0, 1], repeat=6):
        probability = 1.0
        for index, dropped in enumerate(outcome):
            share = shares[index // 3]
            probability *= share if dropped else 1 - share
        exact[sum(outcome)] += probability
    assert count_distribution(windows, shares) == pytest.approx(exact, abs=1e-15)
    assert count_distribution(windows[::-1], shares[::-1]) == pytest.approx(exact, abs=1e-15)


def test_equal_shares_are_binomial():
    probability = count_distribution([8] * 7, [0.01] * 7)
    assert probability == pytest.approx(stats.binom.pmf(np.arange(57), 56, 0.01), abs=1e-15)
    expected, p_value = two_sided(probability, 6)
    assert expected == pytest.approx(0.56, rel=1e-9)
    assert p_value == pytest.approx(stats.binom.sf(5, 56, 0.01), rel=1e-9)


@pytest.mark.parametrize("observed, low, high", [(0, 0, 12), (12, -1, 12), (5, 5, 7), (7, 4, 7), (6, 5, 6)])
def test_two_sided_tails(observed, low, high):
    # 56 windows at 10 % expect 5.6 drops. The counts at least as far away as the one observed are
    # those up to low and from high on: 0 is 5.6 away, so 12 and up count too, 12 is 6.4 away and
    # nothing below counts, 5 and 7 lie 0.6 and 1.4 away, and 6 lies nearer than any other count
    probability = count_distribution([56], [0.1])
    want = stats.binom.cdf(low, 56, 0.1) + stats.binom.sf(high - 1, 56, 0.1)
    assert two_sided(probability, observed)[1] == pytest.approx(want, rel=1e-9)


def test_run_folder_known_answer():
    counts = whole_counts(RUN)
    shares = model_shares(RUN)
    assert {run: drops for run, (drops, _) in counts.items()} == CASE_DROPS
    assert shares == pytest.approx({"tt": 0.0099, "ss_cold": 0.0242, "ff_hot": 0.0084})
    result = compare(counts, shares)
    assert result["observed"] == 6 and result["windows"] == 56
    assert result["expected"] == pytest.approx(8 * (5 * 0.0099 + 0.0242 + 0.0084), rel=1e-9)
    tt = stats.binom.pmf(np.arange(41), 40, 0.0099)
    cold = stats.binom.pmf(np.arange(9), 8, 0.0242)
    hot = stats.binom.pmf(np.arange(9), 8, 0.0084)
    total = np.convolve(np.convolve(tt, cold), hot)
    assert result["p_value"] == pytest.approx(total[6:].sum(), rel=1e-9)
    assert not result["agree"]


def test_verdict_follows_the_level():
    counts = {"tt": (1, 8), "ss_cold": (0, 8), "ff_hot": (0, 8)}
    shares = {"tt": 0.02, "ss_cold": 0.02, "ff_hot": 0.02}
    # 0.48 expected, so no drop lies nearer than one and the tail is every count from one on
    result = compare(counts, shares)
    assert result["agree"] and result["p_value"] == pytest.approx(1 - 0.98**24, rel=1e-9)
    assert not compare(counts, shares, level=0.5)["agree"]
    assert not compare({"tt": (4, 8), "ss_cold": (0, 8), "ff_hot": (0, 8)}, shares)["agree"]


def test_main_from_arguments_and_folder(capsys):
    assert main(["--run", str(RUN)]) == 1
    assert "drop_observed = 6" in capsys.readouterr().out
    assert main(["--whole", "tt=1/8", "tt_sample_1=0/8", "--model", "tt=2.5"]) == 0
    out = capsys.readouterr().out
    assert "drop_expected = 0.4" in out and "drop_observed = 1" in out
    assert main(["--run", str(RUN), "--model", "tt=10", "ss_cold=10", "ff_hot=10"]) == 0


@pytest.mark.parametrize("arguments", [
    ["--whole", "tt=9/8", "--model", "tt=1"],
    ["--whole", "tt=1.5/8", "--model", "tt=1"],
    ["--whole", "tt=1", "--model", "tt=1"],
    ["--whole", "tt=1/8", "--model", "tt=101"],
    ["--whole", "tt=1/8", "--model", "tt=one"],
    ["--whole", "tt=1/8", "tt=2/8", "--model", "tt=1"],
    ["--whole", "ff_hot=1/8", "--model", "tt=1"],
    ["--whole", "tt=1/8"],
    ["--model", "tt=1"],
    ["--run", "absent", "--model", "tt=1"],
    ["--whole", "tt=1/8", "--model", "tt=1", "--level", "5"],
])
def test_bad_arguments_fail(arguments, capsys):
    assert main(arguments) == 2
    assert "drop_share:" in capsys.readouterr().err


@pytest.mark.parametrize("bench, run, old, new", [
    ("whole", "tt_sample_2", "ready_drops = 1", "ready_drops = one"),
    ("whole", "ff_hot", "windows_after_ready = 8\n", ""),
    ("model", "ss_cold", "window_drop_pct = 2.42", "window_drop_pct = nan"),
    ("model", "ff_hot", "window_drop_pct = 0.84\n", ""),
])
def test_garbled_run_folder_fails(tmp_path, bench, run, old, new):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    log = folder / bench / run / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(CompareError):
        compare(whole_counts(folder), model_shares(folder))


def test_missing_logs_fail(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    (folder / "whole" / "tt" / "command.log").unlink()
    with pytest.raises(CompareError):
        whole_counts(folder)
    shutil.rmtree(folder / "model")
    with pytest.raises(CompareError):
        model_shares(folder)
