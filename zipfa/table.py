import tomllib
from pathlib import Path

LIBRARY = Path("cells/library.toml")


class TableError(Exception):
    pass


def load(path=LIBRARY):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read cell table {path}: {error}") from error


def entry(name, path=LIBRARY):
    table = load(path)
    if name not in table:
        raise TableError(f"{path} has no cell {name}")
    return table[name]
