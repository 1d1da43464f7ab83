import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.statistics import (BitFileError, bias, flagged, lag1, markov_entropy, monobit, read_bits,  # noqa: E402
                              runs, stream_report, write_bits)

CASES = os.path.join(os.path.dirname(__file__), "cases")
TWENTY = [1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1]


def bits_of(text):
    return np.array([int(char) for char in text], dtype=np.uint8)


def test_monobit_known_answer():
    # A Statistical Test Suite for Random and Pseudorandom Number Generators for Cryptographic
    # Applications (NIST SP 800-22 Rev. 1a), section 2.1.8
    assert monobit(bits_of("1011010101")) == pytest.approx(0.527089, abs=1e-6)


def test_runs_known_answer():
    # the same suite, section 2.3.8
    assert runs(bits_of("1001101011")) == pytest.approx(0.147232, abs=1e-6)


def test_lag1_known_answers():
    assert lag1(np.tile([1, 1, 1, 0, 0, 0], 1000)) == pytest.approx(1 / 3, abs=1e-3)
    assert lag1(np.tile([1, 0], 1000)) == pytest.approx(-1.0)


def test_markov_entropy_known_answers():
    assert markov_entropy(np.tile([0, 0, 1], 3000)) == pytest.approx(2 / 3, abs=1e-3)
    assert markov_entropy(np.tile([1, 0], 1000)) == pytest.approx(0.0, abs=1e-9)
    biased = (np.random.default_rng(4).uniform(size=400000) < 0.6).astype(np.uint8)
    share = 0.6
    assert markov_entropy(biased) == pytest.approx(-(share * math.log2(share) + (1 - share) * math.log2(1 - share)), abs=2e-3)


def test_bias_sign():
    assert bias(np.array([1, 1, 1, 0])) == pytest.approx(0.25)
    assert bias(np.array([0, 0, 0, 1])) == pytest.approx(-0.25)


def test_seeded_ideal_stream_passes():
    bits = np.random.default_rng(11).integers(0, 2, 100000).astype(np.uint8)
    report = stream_report(bits)
    assert flagged(report) == []
    assert report["entropy_bits"] > 0.9999


def test_all_ones_is_flagged():
    report = stream_report(np.ones(10000, dtype=np.uint8))
    assert "monobit_p" in flagged(report) and "runs_p" in flagged(report)
    assert report["entropy_bits"] < 1e-6


def test_alternating_is_flagged():
    report = stream_report(np.tile([0, 1], 5000).astype(np.uint8))
    assert {"runs_p", "lag1_p"} <= set(flagged(report))
    assert "monobit_p" not in flagged(report)


def test_sixty_percent_is_flagged():
    bits = (np.random.default_rng(12).uniform(size=10000) < 0.6).astype(np.uint8)
    report = stream_report(bits)
    assert "monobit_p" in flagged(report)
    assert report["bias"] == pytest.approx(0.1, abs=0.015)


def test_bit_file_round_trip(tmp_path):
    bits = np.random.default_rng(13).integers(0, 2, 1001).astype(np.uint8)
    write_bits(tmp_path / "bits.bin", bits)
    assert np.array_equal(read_bits(tmp_path / "bits.bin"), bits)


def test_case_file_reads():
    assert list(read_bits(os.path.join(CASES, "bits_twenty.bin"))) == TWENTY


@pytest.mark.parametrize("name", ["bits_truncated.bin", "bits_garbled.bin", "bits_padding.bin", "missing.bin"])
def test_bad_bit_files_fail(name):
    with pytest.raises(BitFileError):
        read_bits(os.path.join(CASES, name))


def test_short_or_garbled_streams_fail():
    with pytest.raises(ValueError):
        monobit(np.array([1]))
    with pytest.raises(ValueError):
        runs(np.array([0, 1, 2, 1]))
