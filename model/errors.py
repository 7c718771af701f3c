"""Errors of the model's block simulations."""


class ModelError(Exception):
    """A block simulation failed, or left output that can't be read."""
