import os
import re
import subprocess
from pathlib import Path

from osvena.spice import OSDI

FIGURE = re.compile(r"(\w+) =(?: (.*))?")
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
CASES = Path(__file__).resolve().parent / "cases"


def lines(bench):
    # Sign-off drops the first line as the title unless it is a control line, and so must we.
    text = bench.read_text().splitlines()
    return text if text[0].startswith(".") else text[1:]


def message(bench):
    """The one line that a bench echoes without a figure: its search's failure message."""
    messages = re.findall(r"(?m)^\s*echo ([^=\n]+?)\s*$", bench.read_text())
    assert len(messages) == 1, f"the bench echoes {messages}"
    return messages[0]


def trouble(stdout, stderr):
    return [line for line in (stdout + stderr).splitlines() if re.search(r"(?i)error|failed|warning", line)]


def failed_measures(stdout, stderr):
    failed = re.findall(r"(?m)^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!\s*$", stdout)
    return set(failed + re.findall(r"(?m)^Error: measure\s+(\w+)", stderr))


def printed(stdout, names):
    """The figures of names that a run echoed, as text in printed order."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line.rstrip())
        if match and match[1] in names:
            found.setdefault(match[1], []).append(match[2] or "")
    return found


def stand_in_models(folder, case):
    """The kit's compiled models linked into folder, and the stand-in model library of case copied beside them, as a
    Python bench finds its models."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / OSDI
    assert kit.is_dir(), f"no compiled models in {kit}"
    (folder / "osdi").symlink_to(kit)
    (folder / "models").mkdir()
    library = folder / "models" / "standin.lib"
    library.write_text(Path(case).read_text())
    return library


def ngspice(folder, name, deck):
    """Run a deck, given as lines, in batch mode in folder with one thread, and keep its log beside it."""
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done


def edited(folder, case, old, new):
    """A copy in folder of a case of tests/cases with one text replaced."""
    text = (CASES / case).read_text()
    assert old in text
    path = folder / case
    path.write_text(text.replace(old, new))
    return path
