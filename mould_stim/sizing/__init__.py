# ----------------------------------------------------------------------------
# sizing/__init__.py    device tables and sizing rules of the core
# ----------------------------------------------------------------------------


class SizingError(ValueError):
    pass
