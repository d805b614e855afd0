# Bench post-processing


class AnalysisError(ValueError):
    pass
