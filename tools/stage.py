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
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    print(f"stage {name}: {seconds:.0f} s on {cores} cores, exit {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
