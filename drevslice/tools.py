"""Running the EDA tools: one run folder per job, a tool that is missing, crashes or
hangs is an error (never a pass).

A run that reaches the hang guard (DREVSLICE_HANG_GUARD seconds, read at each run,
default 1800: a guard against a hung tool, not a limit on work) is killed with every
process it started (its descendants, found in /proc before the kill), so that a
child of the tool (a wrapper script's interpreter, a shell's `sleep`) can neither
keep the run waiting on its output pipes nor outlive it.  The same holds when the
run is interrupted.  The tool stays in the caller's process group, so that what
stops the caller's group (Ctrl-C at a terminal, a CI job's time-out) stops it too.
"""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
from pathlib import Path

from .rules import ROOT

RUNS = Path(os.environ.get("DREVSLICE_RUNS", ROOT / "runs")).resolve()   # the tools run in other folders


class ToolError(RuntimeError):
    pass


def hang_guard() -> int:
    """DREVSLICE_HANG_GUARD, read at each run (default 1800 s)."""
    raw = os.environ.get("DREVSLICE_HANG_GUARD", "1800")
    try:
        v = int(raw)
    except ValueError:
        raise ToolError(f"DREVSLICE_HANG_GUARD={raw!r}: expected a whole number of seconds") from None
    if v <= 0:
        raise ToolError(f"DREVSLICE_HANG_GUARD={raw!r}: expected a number of seconds above 0")
    return v


def need(tool: str) -> str:
    p = shutil.which(tool)
    if not p:
        raise ToolError(f"tool '{tool}' is not on PATH")
    return p


def run_dir(*parts: str) -> Path:
    d = RUNS.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def exit_text(code: int) -> str:
    """'exited 1', or 'was killed by signal 11 (SIGSEGV)' for a negative return code."""
    if code < 0:
        try:
            name = signal.Signals(-code).name
        except ValueError:
            name = "unknown signal"
        return f"was killed by signal {-code} ({name})"
    return f"exited {code}"


def _descendants(pid: int) -> list[int]:
    """Every process below `pid` (children, their children, ...), from /proc."""
    kids: dict[int, list[int]] = {}
    try:
        entries = os.listdir("/proc")
    except OSError:
        return []
    for d in entries:
        if not d.isdigit():
            continue
        try:
            with open(f"/proc/{d}/stat") as f:
                ppid = int(f.read().rsplit(")", 1)[1].split()[1])
        except (OSError, ValueError, IndexError):
            continue
        kids.setdefault(ppid, []).append(int(d))
    out, todo = [], [pid]
    while todo:
        for c in kids.get(todo.pop(), []):
            out.append(c)
            todo.append(c)
    return out


def _kill_tree(p: subprocess.Popen) -> None:
    """SIGKILL the tool and every process it started."""
    for _ in range(3):
        pids = _descendants(p.pid)
        for q in [p.pid, *pids]:
            try:
                os.kill(q, signal.SIGKILL)
            except (ProcessLookupError, PermissionError):
                pass
        if not pids:
            break


def run(cmd: list[str], cwd: Path, log: str, env: dict | None = None, check: bool = True,
        stdin: str | None = None, vmem_kb: int | None = None,
        name: str | None = None, guard: int | None = None) -> subprocess.CompletedProcess:
    """Run a tool in its run folder, output to <log>; ToolError naming the tool (`name`,
    default the command) on a missing tool, a non-zero exit (when check) or a hang.
    `guard`: the hang guard in seconds for this run (default DREVSLICE_HANG_GUARD), for
    a run that itself runs tools under the guard and must outlast them."""
    tool = name or os.path.basename(str(cmd[0]))
    if not shutil.which(str(cmd[0])):
        raise ToolError(f"tool '{cmd[0]}' is not on PATH")
    guard = guard or hang_guard()
    e = dict(os.environ)
    e["OMP_NUM_THREADS"] = "1"
    if env:
        e.update(env)
    pre = None
    if vmem_kb:
        import resource

        def pre():  # noqa: E306
            resource.setrlimit(resource.RLIMIT_AS, (vmem_kb * 1024, vmem_kb * 1024))
    logpath = Path(cwd) / log
    try:
        p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, env=e, text=True,
                             stdin=subprocess.PIPE if stdin is not None else subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             preexec_fn=pre)
    except OSError as ex:
        raise ToolError(f"{tool} could not be started: {ex}") from None
    try:
        try:
            out, err = p.communicate(stdin, timeout=guard)
        except subprocess.TimeoutExpired:
            _kill_tree(p)
            try:
                out, err = p.communicate(timeout=10)
            except subprocess.TimeoutExpired:   # a process that left the tree holds the pipes
                for f in (p.stdout, p.stderr):
                    f.close()
                p.wait()
                out, err = "", ""
            logpath.write_text((out or "") + "\n--- stderr ---\n" + (err or "")
                               + f"\n--- killed: no end after the hang guard of {guard} s ---\n")
            raise ToolError(f"{tool} did not finish (hang guard {guard} s; its processes were "
                            f"killed); log {logpath}") from None
    except BaseException:
        _kill_tree(p)
        p.wait()
        raise
    logpath.write_text((out or "") + "\n--- stderr ---\n" + (err or ""))
    if check and p.returncode != 0:
        raise ToolError(f"{tool} {exit_text(p.returncode)}; log {logpath}")
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)


# ------------------------------------------------------------------ a library as a tool
class PythonError(RuntimeError):
    """An exception raised by the function run_python called in its child process:
    `kind` is its type name, `message` its text."""

    def __init__(self, kind: str, message: str):
        super().__init__(f"{kind}: {message}")
        self.kind = kind
        self.message = message


_CHILD = "import sys; from drevslice.tools import _child; sys.exit(_child(sys.argv[1], sys.argv[2]))"


def run_python(func: str, kwargs: dict, rundir: Path, log: str, name: str):
    """Call `func` ('package.module:function') with `kwargs` (what JSON carries) in a
    child Python process under the hang guard, as run() runs a tool; return its
    result (what JSON carries).  For a library that works in-process (the klayout
    Python module): a crash or a hang of the child is a ToolError naming `name`, never
    the end of the gate's own process.  An exception the function raises comes back as
    PythonError.  The layouts named on the command line (drevslice.build.GIVEN) are
    handed to the child."""
    import json
    import sys

    from . import build

    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    stem = Path(log).stem
    job, out = rundir / f"{stem}.job.json", rundir / f"{stem}.out.json"
    out.unlink(missing_ok=True)
    job.write_text(json.dumps({"func": func, "kwargs": kwargs,
                               "given": {c: str(p) for c, p in getattr(build, "GIVEN", {}).items()}}, indent=1))
    pp = os.pathsep.join(x for x in (str(ROOT), os.environ.get("PYTHONPATH", "")) if x)
    p = run([sys.executable, "-c", _CHILD, str(job), str(out)], rundir, log, check=False,
            env={"PYTHONPATH": pp}, name=name)
    if p.returncode != 0:
        raise ToolError(f"{name} {exit_text(p.returncode)}; log {rundir / log}")
    try:
        res = json.loads(out.read_text())
    except (OSError, ValueError) as e:
        raise ToolError(f"{name} left no readable result {out} ({e}); log {rundir / log}") from None
    if "error" in res:
        raise PythonError(*res["error"])
    if "result" not in res:
        raise ToolError(f"{out}: no result; log {rundir / log}")
    return res["result"]


def _child(job: str, out: str) -> int:
    """The child process of run_python."""
    import importlib
    import json

    from . import build

    j = json.loads(Path(job).read_text())
    if hasattr(build, "GIVEN"):
        build.GIVEN.update({c: Path(p) for c, p in j["given"].items()})
    mod, _, fn = j["func"].partition(":")
    try:
        res = {"result": getattr(importlib.import_module(mod), fn)(**j["kwargs"])}
    except Exception as e:  # noqa: BLE001 - handed back to the parent as PythonError
        res = {"error": [type(e).__name__, str(e)]}
    Path(out).write_text(json.dumps(res))
    return 0
