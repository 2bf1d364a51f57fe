"""Running the kit's tools: one place that finds them and turns failures into one-line errors; the
versions of the tools the statement of work names, checked against it (`versions`)."""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import tech

ROOT = Path(__file__).resolve().parents[2]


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


def signal_of(returncode):
    """The signal that killed a run (0: none): a negative exit code, or a shell passing on the code
    of a child killed so (128 + signal)."""
    return -returncode if returncode < 0 else returncode - 128 if returncode > 128 else 0


TOOL_STOP_S = 3600     # the stop of run_tool (DRC, LVS, openroad, OpenSTA, OpenRCX): only against a hang


def run_tool(cmd, log, what, ok=(0,), cwd=None, timeout=TOOL_STOP_S):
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
    sig = signal_of(p.returncode)
    if sig:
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


# ------------------------------------------------------------------ versions of the tools
# The statement of work (Deliverables) names these tools and packages, with a version for some:
# (tool, the version it asks or NAMED, the command that tells the version here, the pattern that
# reads it from the command's output). {python}: the project venv's Python (its packages read by
# importlib.metadata there); {kpex}: klayout-pex in its own venv.
NAMED = "named, no version"
VERSION_STOP_S = 60    # the stop of a version command: only against a hang
PACKAGE = "import importlib.metadata as m, sys; print(m.version(sys.argv[1]))"
ASKED = {"Python (.venv)": "3.11", "xschem": "3.4", "ngspice": "45"}     # the versions the statement of work gives
SOW_TOOLS = (
    ("Python (.venv)", ASKED["Python (.venv)"], ("{python}", "-V"), r"^Python (\d\S*)"),
    *((f"{pkg} (.venv)", NAMED, ("{python}", "-c", PACKAGE, pkg), r"^(\d\S*)")
      for pkg in ("klayout", "numpy", "scipy", "matplotlib", "pytest")),
    ("xschem", ASKED["xschem"], ("xschem", "--version"), r"^XSCHEM V(\d\S*)"),
    ("ngspice", ASKED["ngspice"], ("ngspice", "--version"), r"ngspice-(\d\S*)"),
    ("klayout-pex", NAMED, ("{kpex}", "--version"), r"^kpex (\d\S*)"),
    ("OpenROAD", NAMED, ("openroad", "-version"), r"^v?(\d\S*)"),
    ("OpenSTA", NAMED, ("sta", "-version"), r"^(\d\S*)"),
    ("klayout (program)", NAMED, ("klayout", "-v"), r"^KLayout (\d\S*)"),
)


@dataclass(frozen=True)
class ToolVersion:
    tool: str
    asked: str      # the statement of work's version, or NAMED
    found: str      # the version found here ("" when none was)
    ok: bool
    problem: str    # one line naming the tool and why it fails ("" when ok)

    @property
    def line(self):
        return f"{self.tool}: asked {self.asked}, found {self.found or 'nothing'}: " + \
            ("ok" if self.ok else f"FAIL {self.problem}")


def parts(version):
    """The leading numbers of a version text: '3.4.7' -> (3, 4, 7), '26Q2' -> (26,)."""
    return tuple(int(x) for x in re.match(r"\d+(?:\.\d+)*", version).group(0).split("."))


def tool_version(tool, asked, cmd, pattern):
    """Run `cmd` (stopped after VERSION_STOP_S) and judge the version it prints against `asked`,
    compared by the parts the statement of work gives (asked 3.4: 3.4.7 passes, 3.5.0 and 3.3.9
    fail). A tool missing, a crash, a stop, a bad exit code or an output that does not give a
    version is a failure naming the tool, never a pass."""
    def failed(problem, found=""):
        return ToolVersion(tool, asked, found, False, f"{tool}: {problem}")
    shown = f"{Path(cmd[0]).name} {cmd[1]}"
    try:
        p = run_stopped(list(cmd), tool, VERSION_STOP_S, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except RuntimeError as e:
        return failed(str(e).removeprefix(f"{tool}: "))
    except OSError as e:
        return failed(f"cannot run {cmd[0]} ({e.strerror})")
    text = (p.stdout + p.stderr).strip()
    first, last = (text.splitlines()[0][:80], text.splitlines()[-1][:80]) if text else ("", "")
    if signal_of(p.returncode):
        return failed(f"{shown} crashed: signal {signal_of(p.returncode)}")
    if p.returncode != 0:
        return failed(f"{shown} exit code {p.returncode} ({last or 'no output'})")
    m = re.search(pattern, text, re.M)
    if m is None:
        return failed(f"{shown} printed no version ({first!r})" if text else f"{shown} printed nothing")
    found = m.group(1)
    if asked != NAMED and parts(found)[:len(parts(asked))] != parts(asked):
        return failed(f"version {found}, the statement of work asks {asked}", found)
    return ToolVersion(tool, asked, found, True, "")


def versions(python=None, kpex=None, only=None):
    """Every tool of SOW_TOOLS (or the ones named in `only`) judged by tool_version. `python`: the
    project venv's Python (default .venv/bin/python), `kpex`: klayout-pex (default
    .venv-pex/bin/kpex)."""
    rows = [r for r in SOW_TOOLS if only is None or r[0] in only]
    unknown = set(only or ()) - {r[0] for r in rows}
    if unknown:
        raise ValueError(f"no tool {', '.join(sorted(unknown))} in the statement of work's list "
                         f"(allowed: {', '.join(r[0] for r in SOW_TOOLS)})")
    paths = {"python": str(python or ROOT / ".venv" / "bin" / "python"),
             "kpex": str(kpex or ROOT / ".venv-pex" / "bin" / "kpex")}
    return [tool_version(tool, asked, [c.format(**paths) for c in cmd], pattern) for tool, asked, cmd, pattern in rows]
