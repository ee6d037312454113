#!/usr/bin/env python3
# ==============================================================================
# make_estimator_cases.py    Generates the raw-bit files of the estimator tests
# ==============================================================================

import random
import sys
from pathlib import Path
from statistics import NormalDist

BIAS_P1        = 0.30
BIAS_COUNT     = 40000
BIAS_SEED      = 1

PROBIT_SIGMA   = 1.5              # ps
PROBIT_PEAK    = 0.7              # ps, off zero to expose a swapped sign
PROBIT_D       = (-8.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 9.0)
PROBIT_COUNT   = 8000
PROBIT_SEED    = 2

FAULT_COUNT    = 10000


def pack(bits):
    """Bits packed MSB first, with the unused low bits of the last byte zero."""
    data = bytearray((len(bits) + 7) // 8)
    for index, bit in enumerate(bits):
        if bit:
            data[index // 8] |= 0x80 >> (index % 8)
    return bytes(data)


def header(count):
    return b"RAWBITS 1 count=%d\n" % count


def stream(generator, p1, count):
    return [int(generator.random() < p1) for _ in range(count)]


def probit_name(d_value):
    return f"estimator_probit_d{d_value:+.1f}ps.bits"


def cases():
    """File name and contents of every case."""
    files = {}

    # Known bias
    biased = stream(random.Random(BIAS_SEED), BIAS_P1, BIAS_COUNT)
    files["estimator_bias_p1_0.30.bits"] = header(BIAS_COUNT) + pack(biased)

    # Known Gaussian width, P(1) rising with D
    generator = random.Random(PROBIT_SEED)
    normal = NormalDist(PROBIT_PEAK, PROBIT_SIGMA)
    for d_value in PROBIT_D:
        bits = stream(generator, normal.cdf(d_value), PROBIT_COUNT)
        files[probit_name(d_value)] = header(PROBIT_COUNT) + pack(bits)

    # Faulty files
    payload = pack(biased[:FAULT_COUNT])
    files["estimator_truncated.bits"] = header(FAULT_COUNT) + payload[:1000]
    files["estimator_garbled_header.bits"] = b"RAWBITS 1 cnt=%d\n" % FAULT_COUNT + payload
    files["estimator_wrong_count.bits"] = header(9000) + payload
    files["estimator_zero_count.bits"] = header(0)
    files["estimator_nonzero_padding.bits"] = header(9996) + payload[:-1] + b"\x0f"
    return files


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path(__file__).resolve().parent
    for name, data in cases().items():
        (folder / name).write_bytes(data)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
