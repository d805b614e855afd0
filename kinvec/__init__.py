# Kinvec layout primitives
from kinvec.cell import Cell, Group

__all__ = ["Cell", "Group"]
