"""Behavioural model of the baseband channel and its parameter extraction."""


class ModelError(Exception):
    """A simulation, table or fit that the model cannot use."""
