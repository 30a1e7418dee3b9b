"""Tool discovery and running, with clear errors for what is missing."""
import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / os.environ.get("PDK", "sky130A")
CORNERS = ("tt", "ss")


class ToolError(RuntimeError):
    pass


def require(tool: str):
    if shutil.which(tool) is None:
        raise ToolError(f"required tool '{tool}' is not on PATH")
    if not PDK.is_dir():
        raise ToolError(f"process kit not found at {PDK} (set PDK_ROOT/PDK)")


def cpu_seconds() -> float:
    """User + system CPU of this process and of the children it has waited for (tools it ran)."""
    import resource
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def run(cmd, cwd=None, env=None, log=None, check=True):
    """No clock limit: a tool is bounded by its own counts (steps, iterations, rounds)."""
    p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True)
    if log:
        Path(log).write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if check and p.returncode != 0:
        raise ToolError(f"{cmd[0]} failed ({p.returncode}); log: {log}\n{p.stderr[-2000:]}")
    return p
