"""Errors of the kaoret package"""


class KaoretError(Exception):
    """A clear refusal, which a bench prints and exits on."""
