# ==============================================================================
# rawbits.py    Reading and writing of packed raw-bit files
# ==============================================================================

import re

import numpy as np

HEADER_LIMIT = 64                 # bytes searched for the header's newline
HEADER       = re.compile(r"RAWBITS 1 count=(\S*)")
COUNT        = re.compile(r"[0-9]+")


class RawBitsError(ValueError):
    """A raw-bit file that cannot be read or breaks the format."""


def as_bits(bits):
    """Check a sequence of 0 and 1 and return it as a uint8 array."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty one-dimensional sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must hold only 0 and 1")
    return array.astype(np.uint8)


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def header_line(count):
    return f"RAWBITS 1 count={count}\n".encode("ascii")


def parse_header(path, data):
    """Bit count and payload offset of a raw-bit file's contents."""
    end = data.find(b"\n", 0, HEADER_LIMIT)
    if end < 0:
        raise RawBitsError(f"{path}: no header line 'RAWBITS 1 count=N' "
                           f"in the first {HEADER_LIMIT} bytes")

    line = data[:end].decode("ascii", errors="backslashreplace")
    match = HEADER.fullmatch(line)
    if match is None:
        raise RawBitsError(f"{path}: header {line!r} is not 'RAWBITS 1 count=N'")

    value = match.group(1)
    if not COUNT.fullmatch(value) or int(value) == 0:
        raise RawBitsError(f"{path}: count={value} is not a positive integer")
    return int(value), end + 1


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_rawbits(path):
    """Bits of a raw-bit file as a uint8 array of 0 and 1."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawBitsError(f"{path}: cannot be read ({error.strerror})") from error

    count, start = parse_header(path, data)
    payload = np.frombuffer(data, dtype=np.uint8, offset=start)
    expected = (count + 7) // 8
    if payload.size != expected:
        raise RawBitsError(f"{path}: {payload.size} bytes after the header, "
                           f"{expected} expected for count={count}")

    unused = 8 * expected - count
    if payload[-1] & ((1 << unused) - 1):
        raise RawBitsError(f"{path}: the {unused} padding bits of the last byte "
                           f"are not zero")
    return np.unpackbits(payload, count=count, bitorder="big")


def write_rawbits(path, bits):
    """Write bits of 0 and 1 as a raw-bit file."""
    bits = as_bits(bits)
    payload = np.packbits(bits, bitorder="big")
    with open(path, "wb") as handle:
        handle.write(header_line(bits.size))
        handle.write(payload.tobytes())
