"""Raw-bit file and the statistics of a bit stream: monobit, runs, lag-1 autocorrelation and entropy."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.special import erfc

MAGIC = "komora-bits"
HEADER = re.compile(rb"komora-bits (\d+)\n")
SIGNIFICANCE = 0.01


class BitFileError(Exception):
    pass


def write_bits(path, bits):
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.ndim != 1 or np.any(bits > 1):
        raise ValueError("a bit stream is a flat array of zeros and ones")
    Path(path).write_bytes(f"{MAGIC} {bits.size}\n".encode() + np.packbits(bits).tobytes())


def read_bits(path):
    """The bits of a file written by write_bits. The header's count must match the body exactly."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BitFileError(f"cannot read {path}: {error}") from error
    header = HEADER.match(data)
    if header is None:
        raise BitFileError(f"{path} does not start with a '{MAGIC} COUNT' line")
    count = int(header[1])
    body = data[header.end():]
    if count == 0 or len(body) != (count + 7) // 8:
        raise BitFileError(f"{path} holds {len(body)} bytes for {count} bits")
    bits = np.unpackbits(np.frombuffer(body, dtype=np.uint8))
    if np.any(bits[count:]):
        raise BitFileError(f"{path} has bits set past its count")
    return bits[:count]


def _checked(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("a bit stream is a flat array of at least two zeros and ones")
    return bits.astype(np.int64)


def monobit(bits):
    """Frequency test: the p-value of the sum of +-1 over the stream."""
    bits = _checked(bits)
    total = abs(int(np.sum(2 * bits - 1)))
    return float(erfc(total / math.sqrt(2 * bits.size)))


def runs(bits):
    """Runs test: the p-value of the number of runs given the share of ones (0 when that share fails)."""
    bits = _checked(bits)
    size = bits.size
    ones = np.mean(bits)
    if abs(ones - 0.5) >= 2 / math.sqrt(size):
        return 0.0
    observed = 1 + int(np.count_nonzero(bits[1:] != bits[:-1]))
    spread = 2 * math.sqrt(2 * size) * ones * (1 - ones)
    return float(erfc(abs(observed - 2 * size * ones * (1 - ones)) / spread))


def lag1(bits):
    """Correlation coefficient of each bit with the next."""
    bits = _checked(bits)
    first, second = bits[:-1].astype(float), bits[1:].astype(float)
    if first.std() == 0 or second.std() == 0:
        return 1.0
    return float(np.corrcoef(first, second)[0, 1])


def lag1_p(bits):
    correlation = lag1(bits)
    return float(erfc(abs(correlation) * math.sqrt((len(bits) - 1) / 2)))


def bias(bits):
    return float(np.mean(_checked(bits))) - 0.5


def binary_entropy(probability):
    probability = np.clip(probability, 1e-300, 1 - 1e-16)
    return float(-(probability * np.log2(probability) + (1 - probability) * np.log2(1 - probability)))


def markov_entropy(bits):
    """Entropy rate in bits per bit of the first-order Markov chain fitted to the stream.

    H = pi_0 h(p_01) + pi_1 h(p_11), where p_01 and p_11 are the shares of ones after a zero and
    after a one, pi the shares of zeros and ones, and h the binary entropy. It covers the bias and
    the lag-1 correlation together, and equals h(pi_1) for independent bits.
    """
    bits = _checked(bits)
    before, after = bits[:-1], bits[1:]
    entropy = 0.0
    for state in (0, 1):
        following = after[before == state]
        if following.size:
            entropy += following.size / before.size * binary_entropy(np.mean(following))
    return entropy


def stream_report(bits):
    return {
        "monobit_p": monobit(bits),
        "runs_p": runs(bits),
        "lag1_p": lag1_p(bits),
        "bias": bias(bits),
        "lag1": lag1(bits),
        "entropy_bits": markov_entropy(bits),
    }


def flagged(report):
    """Names of the tests whose p-value falls below the significance level."""
    return [name for name in ("monobit_p", "runs_p", "lag1_p") if report[name] < SIGNIFICANCE]
