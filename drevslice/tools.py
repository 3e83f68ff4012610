"""Running the EDA tools: one run folder per job, a tool that is missing, crashes or
hangs is an error (never a pass)."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from .rules import ROOT

RUNS = Path(os.environ.get("DREVSLICE_RUNS", ROOT / "runs"))
# A guard against a hung tool, not a limit on work: a run that reaches it fails.
HANG_GUARD_S = int(os.environ.get("DREVSLICE_HANG_GUARD", "1800"))


class ToolError(RuntimeError):
    pass


def need(tool: str) -> str:
    p = shutil.which(tool)
    if not p:
        raise ToolError(f"tool '{tool}' is not on PATH")
    return p


def run_dir(*parts: str) -> Path:
    d = RUNS.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def run(cmd: list[str], cwd: Path, log: str, env: dict | None = None, check: bool = True,
        stdin: str | None = None, vmem_kb: int | None = None) -> subprocess.CompletedProcess:
    """Run a tool in its run folder, output to <log>; ToolError on a missing tool,
    a non-zero exit (when check) or a hang."""
    need(cmd[0])
    e = dict(os.environ)
    e["OMP_NUM_THREADS"] = "1"
    if env:
        e.update(env)
    pre = None
    if vmem_kb:
        import resource

        def pre():  # noqa: E306
            resource.setrlimit(resource.RLIMIT_AS, (vmem_kb * 1024, vmem_kb * 1024))
    try:
        p = subprocess.run(cmd, cwd=cwd, env=e, input=stdin, capture_output=True, text=True,
                           timeout=HANG_GUARD_S, preexec_fn=pre)
    except subprocess.TimeoutExpired as ex:
        raise ToolError(f"{cmd[0]} did not finish (hang guard {HANG_GUARD_S}s), see {cwd}") from ex
    (Path(cwd) / log).write_text((p.stdout or "") + "\n--- stderr ---\n" + (p.stderr or ""))
    if check and p.returncode != 0:
        raise ToolError(f"{cmd[0]} exited {p.returncode}; log {Path(cwd) / log}")
    return p
