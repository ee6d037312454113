# ==============================================================================
# entropy.py    Bias, most-common-value min-entropy and probit fit
# ==============================================================================

import math
from statistics import NormalDist
from typing import NamedTuple

import numpy as np

from .rawbits import as_bits

Z_99 = 2.576                      # one-sided 99% bound of SP 800-90B


class ProbitFit(NamedTuple):
    sigma: float
    peak: float


# ------------------------------------------------------------------------------
# Single stream
# ------------------------------------------------------------------------------

def bias(bits):
    """P(1) - 0.5 of a stream."""
    bits = as_bits(bits)
    return float(np.count_nonzero(bits)) / bits.size - 0.5


def p_max_upper(bits):
    """Upper bound p_u on the probability of the most common value."""
    bits = as_bits(bits)
    count = bits.size
    ones = int(np.count_nonzero(bits))
    p_hat = max(ones, count - ones) / count

    # A stream of one value has no spread, and a single bit has no N - 1.
    if p_hat >= 1.0:
        return 1.0
    return min(1.0, p_hat + Z_99 * math.sqrt(p_hat * (1.0 - p_hat) / (count - 1)))


def mcv_min_entropy(bits):
    """Most-common-value min-entropy per bit, -log2(p_u)."""
    return 0.0 - math.log2(p_max_upper(bits))


# ------------------------------------------------------------------------------
# Probit fit
# ------------------------------------------------------------------------------

def probit_fit(d_values, ones, counts):
    """Sigma and peak of P(1) = Phi((D - peak) / sigma) from ones counts at known D.

    Points with P(1) of exactly 0 or 1 are left out. A P(1) that falls with D
    gives a negative sigma.
    """
    d_values = np.asarray(d_values, dtype=float)
    ones = np.asarray(ones)
    counts = np.asarray(counts)
    if not (d_values.ndim == ones.ndim == counts.ndim == 1
            and d_values.size == ones.size == counts.size):
        raise ValueError("d_values, ones and counts must be sequences of one length")
    if not np.all(np.isfinite(d_values)):
        raise ValueError("every D must be finite")
    if not (np.issubdtype(ones.dtype, np.integer) and np.issubdtype(counts.dtype, np.integer)):
        raise ValueError("ones and counts must be integers")
    if np.any(counts <= 0) or np.any(ones < 0) or np.any(ones > counts):
        raise ValueError("each count must be positive and hold 0 to count ones")

    # Sorted points make the result independent of their order.
    order = np.lexsort((counts, ones, d_values))
    d_values, ones, counts = d_values[order], ones[order], counts[order]

    inside = (ones > 0) & (ones < counts)
    if np.unique(d_values[inside]).size < 2:
        raise ValueError("the fit needs points at two or more D with P(1) "
                         "strictly between 0 and 1")

    normal = NormalDist()
    d_used = d_values[inside]
    probit = np.array([normal.inv_cdf(one / count)
                       for one, count in zip(ones[inside].tolist(), counts[inside].tolist())])
    slope, intercept = np.polyfit(d_used, probit, 1)
    if slope == 0:
        raise ValueError("P(1) does not change with D")
    return ProbitFit(float(1.0 / slope), float(-intercept / slope))
