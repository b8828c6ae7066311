"""What the command benches share: their error and signoff's environment."""

import os


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff")
    return value


def read_measured(log, names):
    """Values that a deck echoed as 'measured NAME VALUE'. Every name must be there and readable."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "measured":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise BenchError(f"unreadable value in '{line.strip()}'")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the simulation gave no value for {' '.join(missing)}")
    return values
