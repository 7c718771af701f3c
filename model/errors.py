"""Errors of the model's simulations and parsers."""


class ModelError(Exception):
    """A block simulation failed or left output that can't be read."""
