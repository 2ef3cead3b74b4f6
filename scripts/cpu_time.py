"""Wall and CPU time of a command and its descendants."""

import argparse
import resource
import subprocess
import sys
import time


def children_seconds():
    """User and system seconds of every waited-for descendant so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime, usage.ru_stime


def timed(command, log=None):
    """Run the command to its end, and return its status with the wall, user and system seconds."""
    user_before, system_before = children_seconds()
    start = time.monotonic()
    if log is None:
        status = subprocess.call(command)
    else:
        with open(log, "w") as handle:
            status = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    user_after, system_after = children_seconds()
    return status, wall, user_after - user_before, system_after - system_before


def summary(label, wall, user, system):
    """One line of wall and CPU time, CPU time being user plus system."""
    cpu = user + system
    return (f"{label}: {wall:.0f} s wall ({wall / 60:.1f} min), {cpu:.0f} s CPU ({cpu / 3600:.2f} h: "
            f"user {user:.0f} s, system {system:.0f} s)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--" not in argv:
        print("usage: cpu_time.py LABEL [--log FILE] -- COMMAND ...", file=sys.stderr)
        return 2
    split = argv.index("--")
    parser = argparse.ArgumentParser(description=__doc__, usage="%(prog)s LABEL [--log FILE] -- COMMAND ...")
    parser.add_argument("label", help="name printed with the times")
    parser.add_argument("--log", help="file that takes the command's output")
    arguments = parser.parse_args(argv[:split])
    command = argv[split + 1:]
    if not command:
        parser.error("no command given after --")

    # run and report, also when the command fails
    try:
        status, wall, user, system = timed(command, arguments.log)
    except OSError as error:
        print(f"{arguments.label}: could not start {command[0]}: {error}", flush=True)
        return 127
    line = summary(arguments.label, wall, user, system)
    if status != 0:
        line += f", ended with status {status}"
    if arguments.log is not None:
        with open(arguments.log, "a") as handle:
            handle.write(line + "\n")
    print(line, flush=True)
    return status if status >= 0 else 128 - status


if __name__ == "__main__":
    sys.exit(main())
