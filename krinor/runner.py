"""Child processes bounded by the CPU time that they and their children use."""

import os
import signal
import subprocess
import time
from pathlib import Path

# A simulation is bounded by its CPU time and never by the clock, because on a full machine (the sign-off runs
# nine jobs on eight cores beside other runs) a wall-time limit fails runs that would have ended well inside it.
# Every deck still ends on its own stop time or cycle count, and signoff's bench minutes bound a command that hangs
# without using CPU.
# The first look comes soon, for the many short model runs; the pause then grows, because each look reads every
# process's stat file, which cost a waiting bench 8 % of a core at a look every 0.2 s.
POLL_FIRST_S = 0.05
POLL_LONGEST_S = 2.0
TICK_S = 1.0 / os.sysconf("SC_CLK_TCK")


class OverBudget(Exception):
    """A child process that used more CPU time than it was given."""

    def __init__(self, used_s, budget_s):
        super().__init__(f"used {used_s / 60:.2f} CPU minutes of {budget_s / 60:.2f}")
        self.used_s, self.budget_s = used_s, budget_s


def stat_fields(text):
    """(parent pid, CPU seconds of the process and its reaped children) from the text of /proc/PID/stat."""
    try:
        fields = text.rsplit(")", 1)[1].split()
        parent = int(fields[1])
        ticks = sum(int(fields[index]) for index in (11, 12, 13, 14))
    except (IndexError, ValueError):
        raise ValueError(f"unparsed /proc stat line {text[:80]!r}") from None
    return parent, ticks * TICK_S


def tree(pid):
    """(CPU seconds, pids) of pid and every live process below it, the CPU with the children each has reaped."""
    parents, cpu = {}, {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            parents[int(entry.name)], cpu[int(entry.name)] = stat_fields((entry / "stat").read_text())
        except (OSError, ValueError):
            # the process ended between the listing and the read
            continue
    below, total, frontier = [pid], 0.0, [pid]
    while frontier:
        current = frontier.pop()
        total += cpu.get(current, 0.0)
        children = [child for child, parent in parents.items() if parent == current and child not in below]
        below += children
        frontier += children
    return total, below


def run(argv, cwd, log, budget_s, env=None):
    """Run argv in cwd with its output in log; (exit code, CPU seconds). OverBudget when the process tree's CPU
    time passes budget_s, after the tree is killed. The child stays in the caller's process group, so whatever
    stops the caller's group (signoff's bench time-out) stops it too."""
    if not budget_s > 0:
        raise ValueError(f"CPU budget {budget_s!r} s")
    with open(log, "w") as handle:
        process = subprocess.Popen(argv, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=env)
        used, pause = 0.0, POLL_FIRST_S
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            total, pids = tree(process.pid)
            used = max(used, total)
            if used > budget_s:
                for member in reversed(pids):
                    try:
                        os.kill(member, signal.SIGKILL)
                    except ProcessLookupError:
                        pass
                os.wait4(process.pid, 0)
                raise OverBudget(used, budget_s)
            time.sleep(pause)
            pause = min(2 * pause, POLL_LONGEST_S)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, max(used, usage.ru_utime + usage.ru_stime)
