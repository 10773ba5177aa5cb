# ----------------------------------------------------------------------------
# sizing/__init__.py    device tables and sizing rules of the core
# ----------------------------------------------------------------------------


class SizingError(ValueError):
    pass


class RangeError(SizingError):
    """A look-up outside what a table covers; a width search takes it as a miss."""
