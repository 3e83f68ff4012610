"""Gate 2's tests: the gate's runs in scratch copies that the session's tests of this
folder read start in the background (drc_helpers.BG) when the first of these tests
begins, module by module in the session's order, each module's in the order its
tests read them (the module's `start_runs(items, tmp_path_factory)`).  They are all
waited for after the last test of this folder, so that none runs beside the tests
of another folder."""
from __future__ import annotations

from pathlib import Path

import pytest

import drc_helpers

HERE = Path(__file__).resolve().parent


def _here(item) -> bool:
    return item is not None and Path(item.path).resolve().parent == HERE


@pytest.fixture(scope="session", autouse=True)
def _gate_runs_in_the_background(request, tmp_path_factory):
    by_module: dict = {}
    for it in request.session.items:
        if _here(it):
            by_module.setdefault(it.module, []).append(it)
    for mod, items in by_module.items():
        start = getattr(mod, "start_runs", None)
        if start is not None:
            start(items, tmp_path_factory)
    yield


def pytest_runtest_teardown(item, nextitem):
    if _here(item) and not _here(nextitem):
        drc_helpers.BG.close()
