# Bench run times

import sys
from pathlib import Path


def run_times(root):
    """Wall time of each bench run, from its command file to its last written file."""
    times = []
    for command in sorted(Path(root).glob("spec/*/*/*.log.cmd")):
        if not command.name.startswith(("run.", "command.")):
            continue
        folder = command.parent
        finished = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
        times.append((folder.parent.name, folder.name, finished - command.stat().st_mtime))
    return times


def main(root):
    times = run_times(root)
    if not times:
        sys.exit(f"times: no bench runs under {root}")
    for bench, run, seconds in times:
        print(f"times: {bench:10s} {run:14s} {seconds:7.0f} s")
    print(f"times: {len(times)} runs, longest {max(seconds for _, _, seconds in times):.0f} s")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vco")
