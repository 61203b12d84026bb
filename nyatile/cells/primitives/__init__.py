from .base import Primitive
from .cc_pair import cc_pair
from .mirror import mirror, mirror_order
from .mos_array import mos_array
from .res_strip import RES_SPACE, res_strip
from .rings import guard_ring

__all__ = ["Primitive", "RES_SPACE", "cc_pair", "guard_ring", "mirror", "mirror_order", "mos_array", "res_strip"]
