"""Running the kit's tools: one place that finds them and turns failures into one-line errors."""
import os
import shutil
import subprocess
from pathlib import Path

from .. import tech


def kit_python():
    """The Python that runs the kit's scripts (klayout, pandas, docopt): $PYTHON_EXE."""
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    if not Path(exe).exists():
        raise RuntimeError(f"PYTHON_EXE={exe} not found: the kit's run_drc.py/run_lvs.py need it")
    return exe


def tool_env(home=None):
    """Environment for a kit tool. `home`: a private folder used as HOME and KLAYOUT_HOME, so
    that runs in parallel never share (or race to create) a tool's user folder."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(tech.pdk_root())
    env["PDK"] = "ihp-sg13g2"
    if home is not None:
        Path(home).mkdir(parents=True, exist_ok=True)
        env["HOME"] = env["KLAYOUT_HOME"] = str(home)
    return env


def run_stopped(cmd, what, timeout, **kw):
    """subprocess.run(cmd, **kw) with its stop: a run still going after `timeout` seconds (a stop
    far above any run that finishes, only against a hang) is killed, and that is a failure:
    RuntimeError naming `what`, the tool and the stop, never a result."""
    if isinstance(timeout, bool) or not isinstance(timeout, (int, float)) or not 0 < timeout < float("inf"):
        raise ValueError(f"{what}: the stop of {Path(cmd[0]).name} must be a number of seconds above 0 "
                         f"(got {timeout!r})")
    try:
        return subprocess.run(cmd, timeout=timeout, **kw)
    except FileNotFoundError:
        raise RuntimeError(f"{what}: '{cmd[0]}' not found") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{what}: {Path(cmd[0]).name} stopped after {timeout:g} s without finishing") from None


def run_tool(cmd, log, what, ok=(0,), cwd=None, timeout=3600):
    """Run cmd with its output in `log`; RuntimeError with one line if it cannot run, is stopped
    after `timeout` seconds or exits badly."""
    if shutil.which(cmd[0]) is None and not Path(cmd[0]).exists():
        raise RuntimeError(f"{what}: '{cmd[0]}' not found")
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    home = Path(log).parent / ".home"
    with open(log, "w") as f:
        try:
            p = run_stopped(cmd, what, timeout, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=tool_env(home))
        except RuntimeError as e:
            raise RuntimeError(f"{e} (log {log})") from None
    sig = -p.returncode if p.returncode < 0 else p.returncode - 128 if p.returncode > 128 else 0
    if sig:   # killed by a signal, or a shell passing on the code of a child killed so
        raise RuntimeError(f"{what} crashed: signal {sig} (log {log})")
    if p.returncode not in ok:
        raise RuntimeError(f"{what}: exit code {p.returncode} (log {log})")
    return p.returncode


def fresh_dir(path):
    """An empty run directory at `path` (a previous run's files removed)."""
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path
