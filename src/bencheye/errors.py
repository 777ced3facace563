"""One error type for everything a bench can get wrong, always naming the cause and the files to read."""


class BenchError(RuntimeError):
    """A bench failed: the message names the cause and the deck/log to look at."""
