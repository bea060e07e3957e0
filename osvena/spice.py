import re
import subprocess
from pathlib import Path

import numpy

OSDI = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "osdi"
FAILED_MEASURE = re.compile(r"\s*meas\w*\s.*failed!\s*", re.I)


class SpiceError(Exception):
    pass


def spiceinit(osdi):
    """An ngspice start-up file that runs one thread and loads the kit's compiled models from the folder osdi."""
    models = sorted(Path(osdi).glob("*.osdi"))
    if not models:
        raise SpiceError(f"no compiled models in {osdi}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]) + "\n"


def osdi_beside(header):
    """The kit's folder of compiled models, found from the first model library that a deck header names."""
    for line in header.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) > 1:
            return Path(words[1]).parent.parent / "osdi"
    raise SpiceError("the header names no model library")


def simulate(folder, name, text):
    """Run one deck in batch mode in folder, which holds its .spiceinit. An error line on either stream fails, and so
    does a failed measure, after which the deck would run on with an earlier value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"ngspice failed on {path} (exit {done.returncode})")
    errors = [line.strip() for stream in (done.stdout, done.stderr) for line in stream.splitlines()
              if line.strip().lower().startswith("error")]
    errors += [line.strip() for line in done.stdout.splitlines() if FAILED_MEASURE.fullmatch(line)]
    if errors:
        raise SpiceError(f"ngspice reported {errors[0]!r} on {path}")


def read_wrdata(path, count, least=3):
    """Rows of an ngspice wrdata file of count real vectors: the abscissa, then each vector's value."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise SpiceError(f"{path} was not written") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(values) != 2 * count:
            raise SpiceError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < least:
        raise SpiceError(f"{path} holds {len(rows)} rows")
    return numpy.array(rows)
