"""CPU time of an ngspice run from its log."""

import os
import re
import sys
from pathlib import Path

# ngspice's rusage time line, which counts the process's CPU time
LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


class LogError(Exception):
    pass


def cpu_minutes(text):
    found = LINE.findall(text)
    if len(found) != 1:
        raise LogError(f"expected one 'Total analysis time' line, found {len(found)}")
    try:
        seconds = float(found[0])
    except ValueError:
        raise LogError(f"unreadable analysis time {found[0]!r}") from None
    if not seconds > 0:
        raise LogError(f"analysis time of {seconds} s")
    return seconds / 60


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        sys.exit("cpu_time: give the run folder as SIGNOFF_DIR or an argument")
    try:
        minutes = cpu_minutes((Path(folder) / "run.log").read_text())
    except (LogError, OSError) as error:
        sys.exit(f"cpu_time: {error}")
    print(f"cpu_minutes = {minutes:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
