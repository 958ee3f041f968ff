"""Checked TOML files"""

import tomllib
from pathlib import Path
from typing import Any


def read(path: Path, error: type[Exception]) -> dict:
    """The TOML file at `path`; a missing or malformed file raises `error` naming it."""
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except OSError as err:
        raise error(f"{path}: cannot read: {err.strerror}") from err
    except tomllib.TOMLDecodeError as err:
        raise error(f"{path}: not valid TOML: {err}") from err


class Checker:
    """Checks the values of one file; every fault names the file and the dotted key."""

    error: type[Exception] = ValueError

    def __init__(self, path: Path):
        self.path = path

    def fail(self, key: str, problem: str):
        raise self.error(f"{self.path}: {key}: {problem}")

    def table(self, value: Any, key: str, keys: tuple[str, ...], optional: tuple[str, ...] = ()) -> dict:
        """A table holding every one of `keys` that is not `optional`, and nothing else."""
        if not isinstance(value, dict):
            self.fail(key, f"must be a table, got {type(value).__name__}")
        known = tuple(dict.fromkeys(keys + optional))
        for unknown in sorted(value.keys() - set(known)):
            self.fail(f"{key}.{unknown}" if key else unknown, f"unknown key (known: {', '.join(known)})")
        for required in keys:
            if required not in value and required not in optional:
                self.fail(f"{key}.{required}" if key else required, "missing key")
        return value

    def name(self, value: Any, key: str) -> str:
        if not isinstance(value, str):
            self.fail(key, f"must be a string, got {type(value).__name__}")
        if not value or value.split() != [value]:
            self.fail(key, f"must be a name without spaces, got {value!r}")
        return value

    def names(self, value: Any, key: str) -> tuple[str, ...]:
        if not isinstance(value, list) or not value:
            self.fail(key, f"must be a non-empty array of strings, got {value!r}")
        return tuple(self.name(item, f"{key}[{i}]") for i, item in enumerate(value))

    def unique_names(self, items, key: str, kind: str):
        """Items whose names differ; the first repeat fails at `key`[i].name."""
        seen: set[str] = set()
        for i, item in enumerate(items):
            if item.name in seen:
                self.fail(f"{key}[{i}].name", f"{item.name!r} is used by an earlier {kind}")
            seen.add(item.name)
        return items
