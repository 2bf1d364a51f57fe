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


def run_tool(cmd, log, what, ok=(0,), cwd=None, timeout=3600):
    """Run cmd with its output in `log`; RuntimeError with one line if it cannot run or exits badly."""
    if shutil.which(cmd[0]) is None and not Path(cmd[0]).exists():
        raise RuntimeError(f"{what}: '{cmd[0]}' not found")
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    home = Path(log).parent / ".home"
    with open(log, "w") as f:
        try:
            p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=tool_env(home),
                               timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{what}: timed out after {timeout} s (log {log})")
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
