"""Run one stage of `make test` and print its wall time and the machine's core count."""

import os
import subprocess
import sys
import time


def main(argv):
    if len(argv) < 2:
        print("usage: stage.py NAME COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    name, command = argv[0], argv[1:]
    start = time.monotonic()
    try:
        code = subprocess.run(command).returncode
    except OSError as error:
        print(f"stage {name}: cannot run {command[0]}: {error.strerror}", file=sys.stderr)
        code = 127
    seconds = time.monotonic() - start
    print(f"stage {name}: {seconds:.0f} s on {os.cpu_count()} cores, exit {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
