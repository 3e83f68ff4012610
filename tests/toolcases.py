"""Planted tool failures for the gates' tests (issue 6: every gate fails, with its
tool's name, when its tool is missing, crashes or does not finish).

Used by tests/gate*/test_tool_failures.py.  Three cases per gate and tool:

- missing: the gate runs with a PATH of symlinks to every program on PATH but the
  tool (tests/harness.py bin_without, given every other name), so that Python, the
  shells and the gate's other tools stay reachable;
- crash: a stand-in that prints a line like the tool's own banner and exits 139
  (the status a shell reports for a program killed by SIGSEGV);
- hang: a stand-in that prints the banner, starts `sleep SLEEP_S` as a child of its
  own (the child holds the output pipes) and waits for it; the gate runs with
  DREVSLICE_HANG_GUARD=GUARD_S (or a longer guard where real tools run before the
  stand-in and need it) and must end within the guard plus a margin of the
  stand-in's start, with the stand-in's processes gone.

For a library the gate uses in-process (the klayout Python module) the stand-in is a
package put in front of PYTHONPATH (`module_standin`).

A line names the tool only where the name stands outside a file path (the scratch
folders are named after their cases, so a log path alone would name the tool).

`run_all` runs cases a few at a time; with `free_while_hanging` a case whose
stand-in has begun to hang gives its place to the next case while its gate waits on
the guard (for a gate that runs one tool at a time, and so does no work then).

The stand-ins are test inputs written into scratch folders at run time, never
switches in the product.  A stand-in may be told when to fail (`when`, a shell
condition); otherwise it runs the real tool, so that a tool the gate calls more than
once can fail at one call only.
"""
from __future__ import annotations

import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from harness import bin_without, env_for, fake_tool

GUARD_S = 3               # DREVSLICE_HANG_GUARD for the hang cases
SLEEP_S = 300             # how long a hanging stand-in sleeps
MARGIN_S = 15             # start-up and clean-up allowed on top of the guard
XFAIL_BOUND_S = GUARD_S + 8   # where a listed miss (xfail) waits on a hang before stopping it
CRASH_STATUS = 139        # 128 + SIGSEGV, as a shell reports a segfault

# a line like each tool's own first output (seen on this machine)
BANNER = {
    "magic": "8.3.629",
    "netgen": "Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970",
    "klayout": "KLayout 0.30.8",
    "ngspice": "** ngspice-45 : Circuit level simulation program",
    "iverilog": "Icarus Verilog version 13.0 (stable) (v13_0)",
    "vvp": "Icarus Verilog runtime version 13.0 (stable) (v13_0)",
    "sta": "3.1.0",
    "openroad": "26Q2",
}
# the stand-ins fail at the gate's work, not at a version probe (those run the real tool)
WORK = ('case " $* " in *" -v "*|*" -V "*|*" --version "*|*" -version "*|*" -batch quit "*) false;; '
        '*) true;; esac')
# what a gate's one-line error says for each case (drevslice.tools.run / need)
SAYS = {"missing": "is not on PATH", "crash": f"exited {CRASH_STATUS}", "hang": "did not finish"}
# where each gate writes its report, under DREVSLICE_RUNS
REPORT = {"drc": "drc.txt", "lvs": "lvs.txt", "func": "func.txt", "lefcheck": "lef.txt",
          "libcheck": "libcheck.txt", "block": "block.txt", "xor": "xor.txt"}


def path_without(dest: Path, tool: str) -> str:
    """A PATH (one folder of symlinks) holding every program on PATH but `tool`."""
    names = []
    for folder in os.environ["PATH"].split(os.pathsep):
        if folder and Path(folder).is_dir():
            for f in Path(folder).iterdir():
                if f.name != tool and f.name not in names and f.is_file() and os.access(f, os.X_OK):
                    names.append(f.name)
    path = bin_without(Path(dest), tool, tools=tuple(names))
    assert shutil.which(tool, path=path) is None
    return path


def standin(dest: Path, tool: str, mode: str, when: str = WORK) -> str:
    """A stand-in `tool` in `dest` that crashes or hangs (mode) when the shell
    condition `when` holds, and runs the real tool otherwise; returns PATH with it first.
    It appends its start time to <dest>/<tool>.started and, hanging, the pid of its
    `sleep` to <dest>/<tool>.sleeps."""
    real = shutil.which(tool)
    assert real, f"{tool} is not on PATH"
    dest = Path(dest)
    started = shlex.quote(str(dest / f"{tool}.started"))
    if mode == "crash":
        act = f"exit {CRASH_STATUS}"
    elif mode == "hang":
        act = (f"sleep {SLEEP_S} &\n  echo $! >> {shlex.quote(str(dest / f'{tool}.sleeps'))}\n"
               f"  wait\n  exit 0")
    else:
        raise ValueError(mode)
    script = (f"# stand-in for {tool} (a test input of tests/toolcases.py): {mode}\n"
              f"if {when}; then\n"
              f"  date +%s.%N >> {started}\n"
              f"  echo {shlex.quote(BANNER.get(tool, tool))}\n"
              f"  {act}\n"
              f"fi\n"
              f"exec {shlex.quote(real)} \"$@\"\n")
    return fake_tool(dest, tool, script)


def module_standin(dest: Path, module: str, mode: str) -> Path:
    """A package `module` (here: klayout) in `dest` whose `db` module imports but
    crashes (SIGSEGV) or hangs (sleeps SLEEP_S) when a Layout is read; returns `dest`,
    the folder to put in front of PYTHONPATH."""
    pkg = Path(dest) / module
    pkg.mkdir(parents=True, exist_ok=True)
    (pkg / "__init__.py").write_text(
        f'"""A stand-in {module} package (a test input of tests/toolcases.py): {mode}."""\n'
        '__version__ = "0.30.12"\n')
    act = ("os.kill(os.getpid(), signal.SIGSEGV)" if mode == "crash"
           else f"time.sleep({SLEEP_S})")
    (pkg / "db.py").write_text(
        "import os, signal, sys, time\n\n"
        f"STARTED = {str(Path(dest) / (module + '.started'))!r}\n\n\n"
        "class Layout:\n"
        "    dbu = 0.001\n\n"
        "    def read(self, path):\n"
        "        with open(STARTED, 'a') as f:\n"
        "            f.write(f'{time.time()}\\n')\n"
        "        print('reading', path, flush=True)\n"
        f"        {act}\n")
    return Path(dest)


def started(dest: Path, tool: str) -> list[float]:
    f = Path(dest) / f"{tool}.started"
    return [float(x) for x in f.read_text().split()] if f.is_file() else []


def alive(pid: int) -> bool:
    """A process that exists and is not a zombie."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"


def leftovers(dest: Path, tool: str, wait_s: float = 2.0) -> list[int]:
    """The hanging stand-in's `sleep` processes still alive after `wait_s`."""
    f = Path(dest) / f"{tool}.sleeps"
    pids = [int(x) for x in f.read_text().split()] if f.is_file() else []
    end = time.monotonic() + wait_s
    while True:
        left = [p for p in pids if alive(p)]
        if not left or time.monotonic() > end:
            return left
        time.sleep(0.1)


@dataclass
class Case:
    """One gate run with a planted tool failure."""
    gate: str
    tool: str
    mode: str
    rc: int | None           # None: the test stopped the gate (it outlived its bound)
    stdout: str
    stderr: str
    report: str
    seconds: float
    end: float               # time.time() when the gate ended
    bindir: Path
    guard: int | None = None  # DREVSLICE_HANG_GUARD of the run (hang cases)

    @property
    def text(self) -> str:
        return "\n".join((self.stderr, self.stdout, self.report))

    def lines_naming(self, tool: str, says: str) -> list[str]:
        """The lines that name `tool` outside any file path and say `says`."""
        return [ln for ln in self.text.splitlines() if tool in without_paths(ln) and says in ln]


def without_paths(line: str) -> str:
    """The line with every word holding a '/' (a file path) taken out."""
    return re.sub(r"\S*/\S*", " ", line)


def gate_env(copy: Path, runs: Path, path: str | None = None, guard: int | None = None,
             pythonpath: str | None = None) -> dict:
    e = env_for(copy)
    e["DREVSLICE_RUNS"] = str(runs)
    if path is not None:
        e["PATH"] = path
    if guard is not None:
        e["DREVSLICE_HANG_GUARD"] = str(guard)
    if pythonpath is not None:
        e["PYTHONPATH"] = pythonpath
    return e


def run_gate(copy: Path, gate: str, args: tuple[str, ...], env: dict, bound_s: float = 900,
             hanging=None) -> tuple:
    """python -m drevslice.signoff.<gate> <args> in the copy, in a session of its own;
    stopped (its whole process group) after bound_s.  `hanging`: a callable that
    tells whether the case's stand-in has begun to hang (the case's place is then
    given up, see run_all).  (rc or None, stdout, stderr, s, end)."""
    rc, out, err, secs = _bounded([sys.executable, "-m", f"drevslice.signoff.{gate}", *args], env, copy, bound_s,
                                  hanging)
    return rc, out, err, secs, time.time()


def bounded_python(code: str, env: dict, cwd: Path, bound_s: float) -> tuple:
    """`python -c code` in a session of its own, stopped (its whole process group)
    after bound_s: for a check whose own time-out is not the hang guard.
    (rc or None, stdout, stderr, seconds)."""
    return _bounded([sys.executable, "-c", code], env, cwd, bound_s)


def _bounded(cmd: list[str], env: dict, cwd: Path, bound_s: float, hanging=None) -> tuple:
    """cmd in a session of its own, stopped (its whole process group) after bound_s:
    (rc or None, stdout, stderr, seconds).  With `hanging` (a callable) and a place
    taken in run_all, the place is given up as soon as hanging() holds."""
    t0 = time.monotonic()
    p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                         start_new_session=True)
    place = getattr(_PLACE, "place", None) if hanging is not None else None
    end = t0 + bound_s
    try:
        while True:
            step = end - time.monotonic()
            if place is not None and not place.given:
                step = min(step, 0.5)
            try:
                out, err = p.communicate(timeout=max(step, 0.01))
                rc = p.returncode
                break
            except subprocess.TimeoutExpired:
                if time.monotonic() >= end:
                    raise
                if place is not None and not place.given and hanging():
                    place.give()
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, 9)
        out, err = p.communicate()
        rc = None
    return rc, out, err, time.monotonic() - t0


def plant(scratch: Path, copy: Path, gate: str, tool: str, mode: str, args: tuple[str, ...] = (),
          when: str = WORK, bound_s: float = 900, guard: int = GUARD_S) -> Case:
    """Run `gate` in `copy` with `tool` missing, crashing or hanging (mode; a hang under
    DREVSLICE_HANG_GUARD=guard); the run's files go to <scratch>/runs, the stand-in or
    the PATH folder to <scratch>/bin."""
    scratch = Path(scratch)
    if scratch.exists():
        shutil.rmtree(scratch)
    runs, bindir = scratch / "runs", scratch / "bin"
    if mode == "missing":
        env = gate_env(copy, runs, path=path_without(bindir, tool))
    else:
        env = gate_env(copy, runs, path=standin(bindir, tool, mode, when),
                       guard=guard if mode == "hang" else None)
    hanging = (lambda: bool(started(bindir, tool))) if mode == "hang" else None
    rc, out, err, secs, end = run_gate(copy, gate, args, env, bound_s, hanging)
    rep = runs / "reports" / REPORT[gate]
    return Case(gate, tool, mode, rc, out, err, rep.read_text() if rep.is_file() else "", secs, end, bindir,
                guard if mode == "hang" else None)


def plant_module(scratch: Path, copy: Path, gate: str, module: str, mode: str, args: tuple[str, ...] = (),
                 bound_s: float = GUARD_S + MARGIN_S + 30) -> Case:
    """Run `gate` with the in-process library `module` (klayout) crashing or hanging."""
    scratch = Path(scratch)
    if scratch.exists():
        shutil.rmtree(scratch)
    runs, fake = scratch / "runs", module_standin(scratch / "py", module, mode)
    env = gate_env(copy, runs, guard=GUARD_S if mode == "hang" else None,
                   pythonpath=f"{fake}{os.pathsep}{copy}")
    hanging = (lambda: bool(started(fake, module))) if mode == "hang" else None
    rc, out, err, secs, end = run_gate(copy, gate, args, env, bound_s, hanging)
    rep = runs / "reports" / REPORT[gate]
    return Case(gate, module, mode, rc, out, err, rep.read_text() if rep.is_file() else "", secs, end, fake,
                GUARD_S if mode == "hang" else None)


class _Place:
    """One of run_all's places, held by a case from its start until it ends or, with
    free_while_hanging, until its stand-in begins to hang."""

    def __init__(self, free: threading.Semaphore, give_early: bool):
        self.free = free
        self.given = not give_early      # a place that is never given early reads as given
        self._lock = threading.Lock()
        self._held = True

    def give(self) -> None:
        with self._lock:
            self.given = True
            if self._held:
                self._held = False
                self.free.release()


_PLACE = threading.local()


def run_all(jobs: dict, workers: int = 2, free_while_hanging: bool = False) -> dict:
    """{key: callable} run `workers` at a time, started in the order given; {key: its
    Case}.  With free_while_hanging, a case whose stand-in has begun to hang (plant,
    plant_module) gives its place to the next case while its gate waits on the hang
    guard: for gates that run one tool at a time, so that no more than `workers`
    cases work at once."""
    free = threading.Semaphore(workers)

    def one(f, place):
        _PLACE.place = place
        try:
            return f()
        finally:
            _PLACE.place = None
            place.give()

    with ThreadPoolExecutor(max_workers=len(jobs) or 1) as pool:
        futs = {}
        for k, f in jobs.items():
            free.acquire()
            futs[k] = pool.submit(one, f, _Place(free, free_while_hanging))
        return {k: f.result() for k, f in futs.items()}


def run_on_copies(copies: list[Path], jobs: dict) -> dict:
    """{key: callable(copy)} run on the copies, one job per copy at a time (for a gate
    that writes into its copy, e.g. rebuilds a GDS); {key: its Case}."""
    keys = list(jobs)
    share = {i: keys[i::len(copies)] for i in range(len(copies))}

    def worker(i):
        return {k: jobs[k](copies[i]) for k in share[i]}

    out: dict = {}
    with ThreadPoolExecutor(max_workers=len(copies)) as pool:
        for part in pool.map(worker, range(len(copies))):
            out.update(part)
    return out


def check_case(c: Case, exit_codes: tuple[int, ...] | None = None, says: str | None = None,
               name: str | None = None, calls: int = 1) -> None:
    """The gate could not run: it ended (within the guard's bound for a hang), exited
    non-zero (one of exit_codes where the gate tells that apart), named the tool
    (`name`, default the tool) in a line that says what happened, and did not pass.
    A hang ends within `calls` guards and MARGIN_S of the stand-in's first start."""
    name = name or c.tool
    says = says or SAYS[c.mode]
    assert c.rc is not None, f"{c.gate}: {c.tool} {c.mode}: the gate did not end within its bound\n{c.text}"
    assert c.rc != 0, f"{c.gate}: {c.tool} {c.mode}: exit 0\n{c.text}"
    if exit_codes:
        assert c.rc in exit_codes, f"{c.gate}: {c.tool} {c.mode}: exit {c.rc}, expected {exit_codes}\n{c.text}"
    assert "RESULT: PASS" not in c.text, c.text
    assert c.lines_naming(name, says), f"{c.gate}: no line names {name!r} with {says!r}\n{c.text}"
    if c.mode != "missing":
        assert started(c.bindir, c.tool), f"{c.gate}: the stand-in {c.tool} was never called\n{c.text}"
    if c.mode == "hang":
        first = min(started(c.bindir, c.tool))
        bound = c.guard * calls + MARGIN_S
        assert c.end - first < bound, \
            f"{c.gate}: ended {c.end - first:.1f} s after the stand-in {c.tool} started (bound {bound} s)"
        assert not leftovers(c.bindir, c.tool), f"{c.gate}: the stand-in's sleep outlived the gate"
