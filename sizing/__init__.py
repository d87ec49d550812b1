"""Inverter sizing for the baseband OTA."""


class SizingError(Exception):
    """A simulation, table or netlist that the sizing flow cannot use."""
