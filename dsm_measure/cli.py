"""Environment, input files and output lines of the measurement commands."""

import math
import os
import sys

from .waves import MeasureError, read_wrdata


def parameter(name, default=None):
    """A float from SIGNOFF_<NAME>, or the default; no default makes it required."""
    key = "SIGNOFF_" + name.upper()
    text = os.environ.get(key)
    if text is None or text.strip() == "":
        if default is None:
            raise MeasureError(f"{key} is not set")
        return float(default)
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{key}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{key}={text!r} is not finite")
    return value


def environment(name):
    """A variable that the sign-off command sets for a command bench, such as SIGNOFF_HEADER."""
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def wave_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    return path, read_wrdata(path)


def report(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")


def run(main, program):
    """Run a command's main; a MeasureError becomes one line on stderr and exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
