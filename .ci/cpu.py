"""CPU time of the CI run: a command's whole process tree, and the runs of each bench.

    cpu.py run OUT -- COMMAND ...   runs COMMAND, writes the CPU seconds of it and all its children to OUT
    cpu.py report FOLDER ...        the bench runs under each signoff output folder, summed by bench

signoff's report gives the wall seconds of each check, not the CPU time of each bench, so the
bench figures are gathered here: a command bench prints its own CPU time with its children's
(cpu_seconds in command.log), and a deck bench runs one ngspice thread, whose run takes the
time from its deck's writing to its log's last line. A run folder with neither fails.
"""
import os
import re
import resource
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_seconds = (\S+)\s*$", re.MULTILINE)


def run(out, command):
    code = subprocess.call(command)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(out).write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    return code


def run_seconds(folder):
    log = folder / "command.log"
    if log.is_file():
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        if not found:
            raise ValueError(f"{log} prints no cpu_seconds")
        return float(found[-1])
    deck, log = folder / "run.sp", folder / "run.log"
    if deck.is_file() and log.is_file():
        return max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
    raise ValueError(f"{folder} holds neither a command bench's log nor a deck's run")


def report(folders):
    for top in folders:
        top = Path(top)
        totals, counts = defaultdict(float), defaultdict(int)
        for spec in sorted(top.rglob("spec")):
            if not spec.is_dir():
                continue
            for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
                label = str(bench.relative_to(top)).replace("/spec/", "/").removeprefix("spec/")
                for point in sorted(p for p in bench.iterdir() if p.is_dir()):
                    totals[label] += run_seconds(point)
                    counts[label] += 1
        measured = top.parent / f"cpu_{top.name}"
        if not measured.is_file():
            raise ValueError(f"{measured} is missing: the configuration's run was not timed")
        print(f"{top.name}: {float(measured.read_text()) / 60:.1f} CPU-minutes in all")
        for label in sorted(totals, key=lambda k: -totals[k]):
            print(f"  {label:40s} {counts[label]:3d} runs {totals[label] / 60:7.1f} CPU-minutes")


def main(argv):
    if len(argv) >= 4 and argv[0] == "run" and argv[2] == "--":
        return run(argv[1], argv[3:])
    if len(argv) >= 2 and argv[0] == "report":
        report(argv[1:])
        return 0
    sys.exit(__doc__)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, OSError) as error:
        sys.exit(f"cpu.py: {error}")
