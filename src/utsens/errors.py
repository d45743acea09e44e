class UtsensError(Exception):
    """A refusal or failure that a command reports on one line before it exits with 2."""

    def line(self):
        return str(self)


class UsageError(UtsensError):
    """A command line or input file that the command refuses before any run."""
