"""Oxtrel characteriser: Liberty files from the extracted netlists, simulated in ngspice.

Run it as `$PYTHON_EXE -m char liberty ...` from the repository's root (see char/char.mk).
"""


class CharError(Exception):
    """A characterisation that cannot go on. The message names the cell, corner, file or key at fault."""
