# Layout primitives
from kinvec.primitives.diffpair import diffpair
from kinvec.primitives.guard_ring import guard_ring
from kinvec.primitives.row import mos_row

__all__ = ["diffpair", "guard_ring", "mos_row"]
