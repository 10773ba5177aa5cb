# ----------------------------------------------------------------------------
# analysis/__init__.py    checks of the sign-off benches' ngspice results
# ----------------------------------------------------------------------------


class AnalysisError(ValueError):
    pass
