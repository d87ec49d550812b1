"""Decoder logic bench and flow."""


class LogicError(Exception):
    pass
