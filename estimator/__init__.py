# ==============================================================================
# __init__.py    Raw-bit estimator of bias and min-entropy
# ==============================================================================

from .entropy import bias, mcv_min_entropy, p_max_upper, probit_fit, ProbitFit
from .rawbits import RawBitsError, read_rawbits, write_rawbits

__all__ = [
    "ProbitFit",
    "RawBitsError",
    "bias",
    "mcv_min_entropy",
    "p_max_upper",
    "probit_fit",
    "read_rawbits",
    "write_rawbits",
]
