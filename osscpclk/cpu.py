"""Run a bench script and record the CPU time that it and every process it waited for used."""

import os
import resource
import subprocess
import sys
from pathlib import Path


def main(argv):
    if not argv:
        print("usage: python3 -m osscpclk.cpu SCRIPT [ARGS...]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set; run the bench through signoff", file=sys.stderr)
        return 2
    code = subprocess.run([sys.executable, *argv]).returncode
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime
    Path(folder, "cpu_seconds.txt").write_text(f"{seconds:.2f}\n")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
