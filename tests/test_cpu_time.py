"""Known answers for the wall and CPU time of a command and its descendants."""

import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "cpu_time.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cpu_time  # noqa: E402

SPIN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass\n"


def spin(seconds):
    return [sys.executable, "-c", SPIN.format(seconds=seconds)]


def run_script(*arguments):
    ran = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    print(ran.stdout, ran.stderr)
    return ran


def figures(line):
    found = re.search(r"(\d+) s wall .*, (\d+) s CPU", line)
    assert found, line
    return int(found.group(1)), int(found.group(2))


def test_busy_child_counts_as_cpu():
    status, wall, user, system = cpu_time.timed(spin(0.6))
    assert status == 0
    assert 0.55 <= user + system <= 1.0
    assert wall >= 0.55


def test_sleeping_child_counts_as_wall_only():
    status, wall, user, system = cpu_time.timed([sys.executable, "-c", "import time; time.sleep(0.6)"])
    assert status == 0
    assert wall >= 0.55
    assert user + system < 0.3


def test_grandchildren_count_whole():
    # two grandchildren side by side, each spinning 0.6 s and sleeping 1.5 s: the CPU time of both, and a wall time
    # under the 4.2 s that one after the other would take, which the sleeps keep clear of the machine's load
    child = SPIN.format(seconds=0.6) + "time.sleep(1.5)\n"
    code = ("import subprocess, sys\n"
            f"children = [subprocess.Popen([sys.executable, '-c', {child!r}]) for _ in range(2)]\n"
            "sys.exit(max(child.wait() for child in children))\n")
    status, wall, user, system = cpu_time.timed([sys.executable, "-c", code])
    assert status == 0
    assert 1.15 <= user + system <= 1.8
    assert 2.05 <= wall < 3.6


def test_summary_reads_user_plus_system():
    line = cpu_time.summary("adc", 1800, 7000, 200)
    assert figures(line) == (1800, 7200)
    assert "2.00 h" in line and "30.0 min" in line
    assert figures(cpu_time.summary("adc", 10, 200, 7000)) == (10, 7200)


def test_status_and_line_of_a_failed_command(tmp_path):
    log = tmp_path / "run.log"
    ran = run_script("failing", "--log", str(log), "--", sys.executable, "-c", "print('hello'); raise SystemExit(3)")
    assert ran.returncode == 3
    assert "failing:" in ran.stdout and "ended with status 3" in ran.stdout
    text = log.read_text()
    assert "hello" in text and "ended with status 3" in text


def test_command_that_cannot_start():
    ran = run_script("missing", "--", "/nonexistent/command")
    assert ran.returncode == 127
    assert "could not start" in ran.stdout


def test_no_command_is_an_error():
    ran = run_script("nothing", "--")
    assert ran.returncode != 0


def test_script_prints_cpu_of_its_command():
    ran = run_script("spin", "--", *spin(1.2))
    assert ran.returncode == 0
    wall, cpu = figures(ran.stdout.strip().splitlines()[-1])
    assert ran.stdout.startswith("spin: ")
    assert cpu == 1 and 1 <= wall <= 3
