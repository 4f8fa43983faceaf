"""'name = number' files of the benches"""

import math
from pathlib import Path


class RawError(ValueError):
    """A file that a deck writes is missing, empty, garbled or incomplete."""


def read_text(path):
    """The whole file; a missing, unreadable or blank one is refused."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RawError(f"{path}: no such file; the deck did not write it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RawError(f"{path}: unreadable: {error}") from None
    if not text.strip():
        raise RawError(f"{path}: empty")
    return text


def number(text, where):
    """A finite number, or RawError naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise RawError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RawError(f"{where}: {text}")
    return value


def read_values(path):
    """The values of a file of 'name = number' lines, by name; blank and '#' lines are skipped."""
    text = read_text(path)

    # parse every line, each name once
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name.isidentifier() or not value:
            raise RawError(f"{path}:{number}: not 'name = number': {line!r}")
        try:
            parsed = float(value)
        except ValueError:
            raise RawError(f"{path}:{number}: {name}: {value!r} is not a number") from None
        if not math.isfinite(parsed):
            raise RawError(f"{path}:{number}: {name} is {value}")
        if name in values:
            raise RawError(f"{path}:{number}: {name} appears twice")
        values[name] = parsed
    if not values:
        raise RawError(f"{path}: empty")
    return values
