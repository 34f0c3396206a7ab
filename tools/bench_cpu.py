"""CPU time of each sign-off bench, sampled from /proc while the runs go on.

Every process whose working folder lies in a bench's run folder (build/signoff/CONFIG/spec/BENCH/RUN)
is charged to that bench with its own user and system time. Children's times are left out,
because a child that runs in the same folder is read itself. A process is read once a
second, so one that ends between two readings loses at most a second, and one that lives
less than a second may be missed.
"""

import argparse
import os
import re
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
RUN_FOLDER = re.compile(r"^build/signoff/([^/]+)/spec/([^/]+)/([^/]+)")


def process_times():
    """CPU seconds and working folder of every process that can be read now."""
    found = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                stat = handle.read()
            folder = os.readlink(f"/proc/{entry}/cwd")
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        started = int(fields[19])
        seconds = (int(fields[11]) + int(fields[12])) / TICKS
        found[(int(entry), started)] = (folder, seconds)
    return found


def charge(folder, root):
    """The configuration, bench and run of a folder in root's build/signoff, or None."""
    relative = os.path.relpath(folder, root)
    match = RUN_FOLDER.search(relative)
    if not match:
        return None
    return match.group(1), match.group(2), match.group(3)


def watch(out, interval, stop_file, root):
    latest = {}
    while True:
        for key, (folder, seconds) in process_times().items():
            bench = charge(folder, root)
            if bench:
                latest[key] = (bench, seconds)
        write(out, latest)
        if stop_file and os.path.exists(stop_file):
            return
        time.sleep(interval)


def write(out, latest):
    totals = {}
    for bench, seconds in latest.values():
        totals[bench] = totals.get(bench, 0.0) + seconds
    with open(out + ".tmp", "w") as handle:
        handle.write("config bench run cpu_s\n")
        for (config, bench, run), seconds in sorted(totals.items()):
            handle.write(f"{config} {bench} {run} {seconds:.1f}\n")
    os.replace(out + ".tmp", out)


def read_samples(path):
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["config", "bench", "run", "cpu_s"]:
            raise ValueError(f"{path}: unexpected header {header}")
        for number, line in enumerate(handle, start=2):
            parts = line.split()
            if len(parts) != 4:
                raise ValueError(f"{path}:{number}: expected four fields, got {line!r}")
            rows.append((parts[0], parts[1], parts[2], float(parts[3])))
    return rows


def summary(rows):
    """CPU minutes by configuration and bench, with the runs counted."""
    table = {}
    for config, bench, _, seconds in rows:
        minutes, runs = table.get((config, bench), (0.0, 0))
        table[(config, bench)] = (minutes + seconds / 60.0, runs + 1)
    return table


def report(path):
    table = summary(read_samples(path))
    total = 0.0
    print(f"{'configuration':<16} {'bench':<14} {'runs':>4} {'CPU-min':>8}")
    for (config, bench), (minutes, runs) in sorted(table.items(), key=lambda item: -item[1][0]):
        print(f"{config:<16} {bench:<14} {runs:>4} {minutes:>8.1f}")
        total += minutes
    print(f"{'all benches':<16} {'':<14} {'':>4} {total:>8.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="mode", required=True)
    watcher = sub.add_parser("watch")
    watcher.add_argument("out")
    watcher.add_argument("--interval", type=float, default=1.0)
    watcher.add_argument("--stop-file")
    watcher.add_argument("--root", default=os.getcwd(), help="the project whose runs are charged")
    reader = sub.add_parser("report")
    reader.add_argument("samples")
    args = parser.parse_args(argv)
    if args.mode == "watch":
        watch(args.out, args.interval, args.stop_file, os.path.realpath(args.root))
    else:
        try:
            report(args.samples)
        except (OSError, ValueError) as error:
            print(f"bench_cpu: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
