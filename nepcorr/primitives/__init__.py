"""Library primitives"""

from nepcorr.primitives.base import ParameterError, Primitive
from nepcorr.primitives.diff_pair import DiffPair
from nepcorr.primitives.rings import PTapRing
from nepcorr.primitives.switch_quad import SwitchQuad

# Default cell of each primitive, as listed in sign-off
DEFAULTS = {
    "diff_pair": DiffPair,
    "switch_quad": SwitchQuad,
    "ptap_ring": PTapRing,
}


def default_cells() -> list[Primitive]:
    return [factory() for factory in DEFAULTS.values()]


__all__ = ["DEFAULTS", "DiffPair", "PTapRing", "ParameterError", "Primitive", "SwitchQuad",
           "default_cells"]
