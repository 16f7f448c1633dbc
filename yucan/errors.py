class YucanError(Exception):
    """A figure that cannot be trusted: a failed simulation, or output that is missing, empty or garbled."""
