"""Satlink CML cell library for IHP SG13G2."""


class SatlinkError(Exception):
    """A failure that a command reports in one line."""

    def __str__(self):
        return str(self.args[0]) if self.args else type(self).__name__


class UnknownName(SatlinkError, KeyError):
    """A cell or corner that the library does not have."""
