"""Prints each bench's wall time at each corner from the run folders that the
last `signoff run` left, as the start of its deck's command log to the end of
its post log."""

import re
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """A deck's run starts with run.log.cmd, a command bench's with
    command.log.cmd, and either ends with the last log written."""
    starts = [folder / name for name in ("run.log.cmd", "command.log.cmd") if (folder / name).is_file()]
    ends = [folder / name for name in ("post.log", "run.log", "command.log") if (folder / name).is_file()]
    if len(starts) != 1 or not ends:
        raise SystemExit(f"{folder}: no command or log to time")
    return max(path.stat().st_mtime for path in ends) - starts[0].stat().st_mtime


def main(names):
    for name in names:
        spec = Path("build/signoff") / name / "spec"
        if not spec.is_dir():
            raise SystemExit(f"{spec}: no run folders; run signoff first")
        times = defaultdict(list)
        for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            corner = re.split(r"_(code|sample)_", folder.name)[0]
            times[(folder.parent.name, corner)].append(run_seconds(folder))
        print(f"bench times of {name} (wall seconds; runs overlap)")
        print(f"  {'bench':<12}{'corner':<8}{'runs':>5}{'longest':>9}{'sum':>9}")
        for (bench, corner), seconds in sorted(times.items()):
            print(f"  {bench:<12}{corner:<8}{len(seconds):>5}{max(seconds):>9.0f}{sum(seconds):>9.0f}")


if __name__ == "__main__":
    main(sys.argv[1:])
