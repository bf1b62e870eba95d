import tomllib
from pathlib import Path


def read(path, fields, error):
    """A parameter file's table, holding exactly the fields given; error is raised with the reason."""
    path = Path(path)
    if not path.is_file():
        raise error(f"parameter file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path}: not readable as TOML ({failure})") from None
    missing = [field for field in fields if field not in data]
    if missing:
        raise error(f"{path}: missing {', '.join(missing)}")
    unknown = sorted(set(data) - set(fields))
    if unknown:
        raise error(f"{path}: unknown keys {', '.join(unknown)}")
    return data
