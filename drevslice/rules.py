"""The rule table (tech/rules.yaml) and the specification (tech/specification.yaml)."""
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


def _load(path: Path) -> dict:
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise TableError(f"{path}: {e}") from e
    if not isinstance(data, dict):
        raise TableError(f"{path}: not a mapping")
    return data


@lru_cache(maxsize=None)
def rules() -> dict:
    data = _load(Path(os.environ.get("DREVSLICE_RULES", RULES_FILE)))
    kit = os.environ.get("DREVSLICE_KIT")
    if kit:
        data["kit"] = kit
    return data


@lru_cache(maxsize=None)
def spec() -> dict:
    return _load(Path(os.environ.get("DREVSLICE_SPEC", SPEC_FILE)))


@lru_cache(maxsize=None)
def platform() -> dict:
    return _load(PLATFORM_FILE)


def R(name: str) -> float:
    """One design-rule value of the table."""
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
        raise TableError(f"cell '{cell}' has no row in {RULES_FILE}") from e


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
