"""Re-characterisation of IHP SG13G2 sequential cells with ngspice."""


class EmberError(Exception):
    """A failure the user can act on; the message names what failed and where."""
