# ==============================================================================
# spicelog.py -- figures printed in an ngspice log
# ==============================================================================

import math
import re

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#:@-]*)\s*=\s*(\S+)")
_FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"^\s*\.?meas\S*\s.*\bfailed", re.IGNORECASE),
)
_NOT_FINITE = re.compile(r"[-+]?(nan|inf(inity)?)", re.IGNORECASE)


class SpiceLogError(ValueError):
    pass


def values(text):
    """Collect `name = number` lines into {name: [floats]}, failing on errors."""
    if not isinstance(text, str):
        raise SpiceLogError("log text must be a string")

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        for pattern in _FAILURES:
            if pattern.search(line):
                raise SpiceLogError(f"line {number}: {line.strip()}")

        match = _VALUE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()

        # meas writes "name = failed" when its condition is never met
        if word.lower().startswith("failed"):
            raise SpiceLogError(f"line {number}: measure {name} failed")
        if _NOT_FINITE.fullmatch(word):
            raise SpiceLogError(f"line {number}: {name} is not finite")
        if not re.fullmatch(_NUMBER, word):
            continue
        value = float(word)
        if not math.isfinite(value):
            raise SpiceLogError(f"line {number}: {name} overflows")
        found.setdefault(name.lower(), []).append(value)
    return found


def require(found, names):
    """Raise when any of names is absent from a values() result."""
    missing = [name for name in names if not found.get(name.lower())]
    if missing:
        raise SpiceLogError("missing from log: " + ", ".join(missing))
    return found
