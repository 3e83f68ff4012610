import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


@pytest.fixture(scope="session")
def root() -> Path:
    return ROOT
# Stages of the one pytest session of `make test`.
# Orders the one pytest session of `make test` in stages and runs the further
# cells only after the central cells' gates and the routed block passed:
#   stage 0: tests of no cell or of a central cell (platform/config.yaml `central`),
#            in the order the Makefile gave (unit, gate1..gate9 without gate 7)
#   stage 1: the routed block (tests/gate7_*)
#   stage 2: tests parametrised with a cell that is not central
# A stage-2 test whose earlier stages had a failure fails in its set-up (it is
# neither run nor counted as passed).
import pytest as _pytest


def _stage(item) -> int:
    from drevslice.rules import cell_names, platform

    central = set(platform()["central"])
    names = set(cell_names())
    cs = getattr(item, "callspec", None)
    cells = {v for v in (cs.params.values() if cs else []) if isinstance(v, str) and v in names}
    if cells - central:
        return 2
    if "/gate7_" in str(item.path):
        return 1
    return 0


def pytest_collection_modifyitems(session, config, items):
    items.sort(key=_stage)          # stable: keeps the order within a stage


_EARLY_FAILURES: list[str] = []


@_pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.failed and _stage(item) < 2:
        _EARLY_FAILURES.append(item.nodeid)


def pytest_runtest_setup(item):
    if _stage(item) == 2 and _EARLY_FAILURES:
        _pytest.fail(f"not run: the central cells' gates or the routed block failed "
                     f"({len(_EARLY_FAILURES)} failure(s), first {_EARLY_FAILURES[0]})", pytrace=False)
