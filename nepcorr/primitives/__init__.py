"""Library primitives"""

from nepcorr.primitives.base import ParameterError, Primitive
from nepcorr.primitives.cascode_mirror import CascodeMirror
from nepcorr.primitives.diff_pair import DiffPair
from nepcorr.primitives.mim_array import MimArray
from nepcorr.primitives.reset_switch import ResetSwitch
from nepcorr.primitives.rings import NWellRing, PTapRing
from nepcorr.primitives.switch_quad import SwitchQuad

# Default cell of each primitive, as listed in sign-off
DEFAULTS = {
    "diff_pair": DiffPair,
    "switch_quad": SwitchQuad,
    "cascode_mirror": CascodeMirror,
    "reset_switch": ResetSwitch,
    "mim_array": MimArray,
    "ptap_ring": PTapRing,
    "nwell_ring": NWellRing,
}


def default_cells() -> list[Primitive]:
    return [factory() for factory in DEFAULTS.values()]


__all__ = ["CascodeMirror", "DEFAULTS", "DiffPair", "MimArray", "NWellRing", "PTapRing", "ParameterError",
           "Primitive", "ResetSwitch", "SwitchQuad", "default_cells"]
