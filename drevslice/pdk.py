"""The process kit: where it lies and the numbers of its layers.

Layer numbers are read at run time from the kit's KLayout layer file
($PDK_ROOT/<kit>/libs.tech/klayout/tech/<kit>.lyp), by the kit's layer names.
A kit that is not there, or a layer line that cannot be read, stops the build
with an error that names the file and the line.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


class KitError(RuntimeError):
    """The kit or one of its files cannot be used."""


# A layer entry of the .lyp: <name>li1.pin - 67/16</name>
_LAYER_RE = re.compile(r"^(?P<name>[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)?) - (?P<layer>\d+)/(?P<dt>\d+)$")
_NAME_RE = re.compile(r"<name>(.*?)</name>")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit's files cannot be found")
    return Path(root)


def kit_dir(kit: str) -> Path:
    d = pdk_root() / kit
    if not (d / "libs.tech").is_dir():
        raise KitError(f"kit '{kit}' not found: {d / 'libs.tech'} is not a directory")
    return d


def lyp_path(kit: str) -> Path:
    p = kit_dir(kit) / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    if not p.is_file():
        raise KitError(f"kit '{kit}': layer file {p} is missing")
    return p


def parse_lyp(path: Path) -> dict[str, tuple[int, int] | None]:
    """All layer entries of a .lyp file: name -> (layer, datatype).

    A name that stands with two different numbers maps to None (ambiguous; the
    kit's `prBoundary.boundary` does not, but other names might).  A <name> tag
    that looks like a layer entry ('x.y - ...') but does not parse raises KitError
    naming file and line.
    """
    out: dict[str, tuple[int, int] | None] = {}
    text = Path(path).read_text(errors="replace").splitlines()
    for lineno, line in enumerate(text, 1):
        for raw in _NAME_RE.findall(line):
            raw = raw.strip()
            if not re.search(r"[./ ]", raw):
                continue  # pattern names such as 'solid', 'dots' are not layers
            m = _LAYER_RE.match(raw)
            if not m:
                raise KitError(f"{path}:{lineno}: unreadable layer entry '{raw}'")
            num = (int(m["layer"]), int(m["dt"]))
            name = m["name"]
            if name in out and out[name] != num:
                out[name] = None
            else:
                out[name] = num
    if not out:
        raise KitError(f"{path}: no layer entries found")
    return out


@dataclass(frozen=True)
class LayerSet:
    """The project's layers: project name -> kit name -> (layer, datatype)."""

    kit: str
    source: Path
    kit_names: dict[str, str]
    numbers: dict[str, tuple[int, int]]

    def __getitem__(self, key: str) -> tuple[int, int]:
        return self.numbers[key]

    def __getattr__(self, key: str) -> tuple[int, int]:
        try:
            return self.numbers[key]
        except KeyError as e:  # pragma: no cover - attribute protocol
            raise AttributeError(key) from e

    def name_of(self, num: tuple[int, int]) -> str:
        for k, v in self.numbers.items():
            if v == num:
                return k
        raise KeyError(num)


def load_layers(kit: str, wanted: dict[str, str], lyp: Path | None = None) -> LayerSet:
    """Look up each wanted kit layer name; refuse missing, ambiguous or shared numbers."""
    src = Path(lyp) if lyp else lyp_path(kit)
    table = parse_lyp(src)
    numbers: dict[str, tuple[int, int]] = {}
    for ours, kits in wanted.items():
        if kits not in table:
            raise KitError(f"{src}: layer '{kits}' (for '{ours}') is not in the kit's layer file")
        if table[kits] is None:
            raise KitError(f"{src}: layer '{kits}' stands with more than one number")
        numbers[ours] = table[kits]
    seen: dict[tuple[int, int], str] = {}
    for ours, num in numbers.items():
        if num in seen:
            raise KitError(
                f"{src}: '{wanted[ours]}' and '{wanted[seen[num]]}' share {num[0]}/{num[1]}; "
                "one would silently become an alias of the other"
            )
        seen[num] = ours
    return LayerSet(kit=kit, source=src, kit_names=dict(wanted), numbers=numbers)


@lru_cache(maxsize=None)
def layers() -> LayerSet:
    from .rules import rules

    r = rules()
    return load_layers(r["kit"], r["layers"])


def kit_file(*parts: str) -> Path:
    """A file of the kit named in the rule table; KitError if it is not there."""
    from .rules import rules

    p = kit_dir(rules()["kit"]).joinpath(*parts)
    if not p.exists():
        raise KitError(f"kit file {p} is missing")
    return p
