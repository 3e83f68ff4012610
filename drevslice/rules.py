"""The rule table (tech/rules.yaml) and the specification (tech/specification.yaml).

Both are checked when read (drevslice.schema): a missing key or a value of the
wrong kind stops the reader with one TableError line naming the file, the key and
what was expected.  The tables are handed out as `Node` mappings: a key read later
that the file does not hold raises MissingKey (a TableError and a KeyError) naming
the file and the key's path, never a bare KeyError.
"""
from __future__ import annotations

import os
from functools import lru_cache
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
RULES_FILE = ROOT / "tech" / "rules.yaml"
SPEC_FILE = ROOT / "tech" / "specification.yaml"
PLATFORM_FILE = ROOT / "platform" / "config.yaml"


class TableError(RuntimeError):
    pass


class MissingKey(TableError, KeyError):
    """A key the file does not hold (a KeyError too, for code that tests for one)."""

    def __str__(self) -> str:          # KeyError would quote the message
        return str(self.args[0]) if self.args else ""


def _rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


class Node(dict):
    """A mapping of a table that knows where it stands: file and key path."""

    def __init__(self, data: dict, file: str, where: str = ""):
        super().__init__()
        self._file = file
        self._where = where
        for k, v in data.items():
            super().__setitem__(k, _wrap(v, file, f"{where}.{k}" if where else str(k)))

    def __missing__(self, key):
        at = f"{self._where}.{key}" if self._where else str(key)
        raise MissingKey(f"{self._file}: key '{at}' is missing")

    def __reduce__(self):              # pickles and deep copies as a plain dict
        return (dict, (dict(self),))


def _wrap(v, file: str, where: str):
    if isinstance(v, dict) and not isinstance(v, Node):
        return Node(v, file, where)
    if isinstance(v, list):
        return [_wrap(x, file, f"{where}[{i}]") for i, x in enumerate(v)]
    return v


def _load(path: Path, check=None) -> dict:
    path = Path(path)
    rel = _rel(path)
    if not path.is_file():
        raise TableError(f"{rel} is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        what = getattr(e, "problem", None) or str(e).splitlines()[0]
        raise TableError(f"{rel}:{where}: not readable YAML ({what})") from None
    if not isinstance(data, dict):
        raise TableError(f"{rel}: expected a mapping at the top, got {type(data).__name__}")
    if check is not None:
        from .schema import SchemaError

        try:
            check(data, rel)
        except SchemaError as e:
            raise TableError(str(e)) from None
    return Node(data, rel)


def _check_rules(data: dict, rel: str) -> None:
    from .schema import check_rules

    check_rules(data, rel, roles=tuple(platform().get("roles", {})))


def _check_spec(data: dict, rel: str) -> None:
    from .schema import check_spec

    check_spec(data, rel)


@lru_cache(maxsize=None)
def rules() -> dict:
    data = _load(Path(os.environ.get("DREVSLICE_RULES", RULES_FILE)), _check_rules)
    kit = os.environ.get("DREVSLICE_KIT")
    if kit:
        data["kit"] = kit
    return data


@lru_cache(maxsize=None)
def spec() -> dict:
    return _load(Path(os.environ.get("DREVSLICE_SPEC", SPEC_FILE)), _check_spec)


@lru_cache(maxsize=None)
def platform() -> dict:
    return _load(PLATFORM_FILE)


def R(name: str) -> float:
    """One design-rule value of the table (a number: checked when the table is read)."""
    return float(rules()["rules"][name])


def T() -> dict:
    return rules()["template"]


def cell_names() -> list[str]:
    return list(rules()["cells"])


def full_name(cell: str) -> str:
    return rules()["cell_prefix"] + cell


def cell(cell: str) -> dict:
    try:
        return rules()["cells"][cell]
    except KeyError as e:
        raise TableError(f"cell '{cell}' has no row in {_rel(RULES_FILE)}") from None


def tap_cell() -> str:
    """The tap cell: platform/config.yaml roles.tap, which must name a rule-table row."""
    t = platform().get("roles", {}).get("tap")
    if not isinstance(t, str) or not t:
        raise TableError(f"{PLATFORM_FILE}: roles.tap names no cell")
    cell(t)
    return t


def ports(cellname: str) -> list[str]:
    """Subcircuit port order: inputs, power pins, outputs."""
    c = cell(cellname)
    pw = c.get("power_pins", rules()["power_pins"])
    return list(c["inputs"]) + list(pw) + list(c["outputs"])


def snap(v: float) -> float:
    g = float(rules()["grid"])
    return round(round(v / g) * g, 6)
