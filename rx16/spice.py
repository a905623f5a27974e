"""One ngspice deck run the project's way: batch mode, one thread (SPICE_USERINIT_DIR points at
tools/spiceinit unless the caller's environment says otherwise), the log kept beside the deck, and
a run that reports an error, aborts or writes no data raised rather than read."""
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|Too (few|many) parameters", re.M)


class SpiceError(RuntimeError):
    """ngspice did not finish the deck: no figure may be taken from it."""


def run_deck(folder, name, text, done_marker="No. of Data Rows", error=ERROR):
    """Write `text` to folder/name.sp, run it, keep name.log; return (log, CPU seconds of the run).
    SpiceError on a non-zero exit, a line that `error` matches, or no `done_marker` in the log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "tools" / "spiceinit"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = error.search(log)
    if done.returncode or bad or done_marker not in log:
        why = bad[0].strip() if bad else f"exit {done.returncode}" if done.returncode else f"no '{done_marker}'"
        raise SpiceError(f"{name}: ngspice failed ({why}); see {folder / (name + '.log')}")
    return log, cpu
