"""Errors of the load pull."""


class LoadPullError(Exception):
    pass


class BracketError(LoadPullError):
    """The settled levels do not bracket the 1 dB point closely enough."""
