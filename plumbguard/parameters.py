import json
import math
import tomllib
from pathlib import Path

from .kit import RULES


def toml(path, what, error):
    """A TOML file's data; error is raised when it is missing or not readable."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path}: not readable as TOML ({failure})") from None


def exactly(data, fields, where, error):
    """Raises error unless the table holds exactly the fields given."""
    missing = [field for field in fields if field not in data]
    if missing:
        raise error(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(data) - set(fields))
    if unknown:
        raise error(f"{where}: unknown keys {', '.join(unknown)}")
    return data


def read(path, fields, error):
    """A parameter file's table, holding exactly the fields given; error is raised with the reason."""
    return exactly(toml(path, "parameter file", error), fields, str(path), error)


def json_file(path, what, error, hint=None):
    """A JSON file's data; error is raised when it is missing or not readable, with hint on how to make it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} does not exist{f' ({hint})' if hint else ''}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path}: not readable as JSON ({failure})") from None


def number(value, where, error, positive=False, whole=False):
    """value, unless it is not a finite number, not whole where whole is asked, or not above zero where
    positive is asked."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where} must be a finite number, got {value!r}")
    if whole and not isinstance(value, int):
        raise error(f"{where} must be a whole number, got {value!r}")
    if positive and value <= 0:
        raise error(f"{where} must be above zero, got {value!r}")
    return value


def entry(data, keys, path, error, positive=False, whole=False):
    """The number at the nested keys of a JSON record, checked as number does; error names what is missing."""
    found = data
    for key in keys:
        if not isinstance(found, dict) or key not in found:
            raise error(f"{path}: design has no {'.'.join(keys)}")
        found = found[key]
    return number(found, f"{path}: {'.'.join(keys)}", error, positive=positive, whole=whole)


def section(data, name, fields, path, error):
    """The table name of a parameter file, holding exactly the fields given."""
    if not isinstance(data[name], dict):
        raise error(f"{path}: [{name}] must be a table")
    return exactly(data[name], fields, f"{path} [{name}]", error)


def path_in(value, where, root, error):
    """A path that a parameter file gives relative to the project's root."""
    if not isinstance(value, str) or not value:
        raise error(f"{where} must be a path, got {value!r}")
    return Path(root) / value


def shown(path, root):
    """A path as the reports show it, relative to the root where it lies below it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def grid_length(value, where, error, least):
    """A drawn length in um, on the kit's grid and at least least."""
    number(value, where, error, positive=True)
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % RULES["grid"]:
        raise error(f"{where} = {value} um is off the kit's {RULES['grid']} nm grid")
    if value < least - 1e-9:
        raise error(f"{where} = {value} um is below the least {least} um")
    return float(value)
