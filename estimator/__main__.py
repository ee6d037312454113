# ==============================================================================
# __main__.py    Command line of the raw-bit estimator
# ==============================================================================

import math
import sys

import numpy as np

from .entropy import bias, mcv_min_entropy, p_max_upper, probit_fit
from .rawbits import RawBitsError, read_rawbits

USAGE = """\
usage: python3 -m estimator FILE
       python3 -m estimator --probit D1=FILE1 D2=FILE2 ...   (D in ps)"""


class UsageError(ValueError):
    """A command line that names no valid run."""


def stream_lines(path):
    bits = read_rawbits(path)
    ones = int(np.count_nonzero(bits))
    return [
        f"count = {bits.size}",
        f"ones = {ones}",
        f"p1 = {ones / bits.size:.6g}",
        f"bias = {bias(bits):.6g}",
        f"p_max_upper = {p_max_upper(bits):.6g}",
        f"min_entropy_mcv = {mcv_min_entropy(bits):.6g}",
    ]


def parse_point(argument):
    text, separator, path = argument.partition("=")
    try:
        d_value = float(text)
    except ValueError:
        d_value = math.nan
    if not separator or not path or not math.isfinite(d_value):
        raise UsageError(f"{argument}: expected D=FILE with D a number of ps")
    return d_value, path


def probit_lines(arguments):
    if not arguments:
        raise UsageError("--probit needs points D=FILE")
    points = [parse_point(argument) for argument in arguments]

    d_values, ones, counts = [], [], []
    for d_value, path in points:
        bits = read_rawbits(path)
        d_values.append(d_value)
        ones.append(int(np.count_nonzero(bits)))
        counts.append(bits.size)

    try:
        sigma, peak = probit_fit(d_values, ones, counts)
    except ValueError as error:
        raise UsageError(f"probit fit: {error}") from error

    used = sum(0 < one < count for one, count in zip(ones, counts))
    lines = [
        f"probit_sigma_ps = {sigma:.6g}",
        f"probit_peak_ps = {peak:.6g}",
        f"probit_points = {used}",
    ]
    for index, (d_value, path) in enumerate(points):
        one, count = ones[index], counts[index]
        lines.append(f"p1_point_{index + 1} = {one / count:.6g} "
                     f"at D = {d_value:g} ps, {one} of {count} in {path}")
    return lines


def main(arguments):
    if arguments and arguments[0] in ("-h", "--help"):
        print(USAGE)
        return 0

    # Every file is read before the first line is printed, so a fault leaves
    # stdout empty.
    try:
        if arguments and arguments[0] == "--probit":
            lines = probit_lines(arguments[1:])
        elif len(arguments) == 1 and not arguments[0].startswith("-"):
            lines = stream_lines(arguments[0])
        else:
            raise UsageError("expected FILE, or --probit D1=FILE1 D2=FILE2 ... (D in ps)")
    except (RawBitsError, UsageError) as error:
        print(f"estimator: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
