"""Running the controller's ORFS flow and OpenROAD sessions on its result."""

import os
import re
import shutil
import subprocess
import time


class FlowError(Exception):
    """A flow step that failed or left a report that cannot be read."""


def require_tools(*names):
    """Fail at once when a tool is not on the path."""
    for name in names:
        if shutil.which(name) is None:
            raise FlowError(f"{name} not found")


def harden(outdir):
    """Run flow/harden.sh into outdir and return the results folder and the run time in seconds."""
    print(f"flow: hardening the controller into {outdir}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["bash", "flow/harden.sh", outdir], capture_output=True, text=True)
    seconds = time.monotonic() - start
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise FlowError(f"flow/harden.sh stopped with status {result.returncode}: {result.stderr.strip()[-2000:]}")
    return os.path.join(outdir, "results"), seconds


def openroad(script, log, **variables):
    """Run an OpenROAD script with extra environment variables, keep its log, and return the log text."""
    environment = dict(os.environ, **{name: str(value) for name, value in variables.items()})
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-exit", script], env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0:
        raise FlowError(f"{script} stopped with status {result.returncode}, see {log}")
    if re.search(r"^\[ERROR ", text, re.MULTILINE):
        raise FlowError(f"{script} reported an error, see {log}")
    return text


def figure(text, label):
    """The number on the single line 'figure LABEL X' of an OpenROAD log."""
    found = re.findall(rf"^figure {re.escape(label)} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines 'figure {label}' where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable figure {label}: {found[0]}") from None
    if abs(value) > 1e6:
        raise FlowError(f"figure {label} is {value}, so no path was timed")
    return value
