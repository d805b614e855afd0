# Kinvec layout primitives
__all__ = ["Cell", "Group"]


# Import the layout classes on first use, so that the analysis package runs
# under a Python that has no klayout module (bench post-processing).
def __getattr__(name):
    if name in __all__:
        from kinvec import cell
        return getattr(cell, name)
    raise AttributeError(f"module 'kinvec' has no attribute {name!r}")
