import tomllib
from pathlib import Path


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
