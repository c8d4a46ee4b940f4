#!/usr/bin/env python3
"""Minutes of every simulation run of a sign-off, from its run folders, as a Markdown table."""
import re
import sys
from collections import defaultdict
from pathlib import Path

RUN_LIMIT_MINUTES = 15


# a deck's run starts with its deck written, a command bench's with its command line
STARTS = ("run.sp", "command.log.cmd")


def run_minutes(folder):
    """Wall minutes of one run: from its deck or command line being written to the last file it left."""
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if not starts:
        raise ValueError(f"{folder}: no run.sp or command.log.cmd")
    files = [path for path in folder.iterdir() if path.is_file()]
    return (max(path.stat().st_mtime for path in files) - min(path.stat().st_mtime for path in starts)) / 60


def collect(signoff_folder):
    """Runs grouped by configuration, bench and corner; samples of one corner are one group."""
    groups = defaultdict(list)
    folders = {start.parent for name in STARTS for start in Path(signoff_folder).glob(f"*/**/{name}")}
    for folder in sorted(folders):
        relative = folder.relative_to(signoff_folder).parts
        if ".sim." in relative[0]:
            continue
        corner = re.sub(r"_sample_\d+$", "", relative[-1])
        key = (relative[0], "/".join(relative[1:-1]), corner)
        groups[key].append(run_minutes(folder))
    if not groups:
        raise ValueError(f"{signoff_folder}: no run folders")
    return groups


def table(groups):
    lines = ["| configuration | bench | corner | runs | minutes a run (mean, longest) | core-minutes |",
             "|---|---|---|---|---|---|"]
    total, longest = 0.0, 0.0
    for (config, bench, corner), minutes in sorted(groups.items()):
        spent = sum(minutes)
        total += spent
        longest = max(longest, max(minutes))
        lines.append(f"| {config} | {bench} | {corner} | {len(minutes)} | {spent / len(minutes):.1f}, "
                     f"{max(minutes):.1f} | {spent:.1f} |")
    lines.append(f"| total | | | {sum(len(m) for m in groups.values())} | longest {longest:.1f} | {total:.1f} |")
    return "\n".join(lines), total, longest


def main():
    try:
        text, total, longest = table(collect(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
    except ValueError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 2
    print(text)
    if longest > RUN_LIMIT_MINUTES:
        print(f"note: the longest run took {longest:.1f} minutes, over the {RUN_LIMIT_MINUTES} minutes aimed at")
    return 0


if __name__ == "__main__":
    sys.exit(main())
