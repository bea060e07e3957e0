import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osvena import parameters  # noqa: E402
from osvena.schematic import (CDL, STRING_MODEL, STRINGS, CdlError, quantity, report,  # noqa: E402
                              schematic, segments_text, series, tail_kinds, thousandths, um)

# REAL SCHEMATICS

@pytest.mark.parametrize("cell", sorted(STRINGS))
def test_schematic_matches_parameters(cell):
    problems = report(cell)
    assert not problems, "\n".join(problems)


# FAULTS

def chain(cell, start, end):
    """The one series string from start to end in the real schematic, for an edit to start from."""
    chains = series(schematic(cell), STRING_MODEL, start, end)
    assert len(chains) == 1, (f"{cell}.cdl has {len(chains)} {STRING_MODEL} strings from {start} to {end}, "
                              "so no edit is made")
    return chains[0]


def first(cell, model):
    found = [each for each in schematic(cell).devices if each.model == model]
    assert found, f"{cell}.cdl has no {model} to edit"
    return found[0]


def edited(tmp_path, cell, change):
    """A copy of the cell's schematic in tmp_path, changed by change(text)."""
    text = (CDL / f"{cell}.cdl").read_text()
    changed = change(text)
    assert changed != text, f"the edit leaves {cell}.cdl as it is"
    (tmp_path / f"{cell}.cdl").write_text(changed)
    return tmp_path


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def grown(name, key, step=5):
    """The named device's w or l changed by step nm, a grid step larger by default."""
    def change(text):
        line = line_of(text, name)
        value = quantity(re.search(rf"\b{key}=(\S+)", line).group(1), line)
        return text.replace(line, re.sub(rf"\b{key}=\S+", f"{key}={um(value + step)}u", line), 1)
    return change


def more_emitters(name):
    def change(text):
        line = line_of(text, name)
        nx = int(re.search(r"\bnx=(\d+)", line).group(1))
        return text.replace(line, re.sub(r"\bnx=\d+", f"nx={nx + 1}", line), 1)
    return change


def without(name, merge=None):
    """The named device dropped; with merge = (net, into), that net renamed, so that a string closes shorter."""
    def change(text):
        text = text.replace(line_of(text, name) + "\n", "", 1)
        if merge:
            net, into = merge
            text = re.sub(rf"(?<=\s){re.escape(net)}(?=\s)", into, text)
        return text
    return change


def shortened(cell, start, end):
    """The string from start to end with its last segment dropped and the net before that segment joined to end."""
    segments = chain(cell, start, end)
    assert len(segments) > 1, f"{cell}.cdl has a single segment from {start} to {end}, which cannot be shortened"
    last, before = segments[-1], segments[-2]
    inner = next(net for net in last.nodes[:2] if net in before.nodes[:2])
    return without(last.name, merge=(inner, end))


def split(name, net):
    """The named device cut in two at its end on net, a copy of it making the second segment."""
    def change(text):
        line = line_of(text, name)
        fields = line.split()
        middle = f"{name}_SPLIT"
        near = " ".join([name, *(middle if node == net else node for node in fields[1:3]), *fields[3:]])
        far = " ".join([f"{name}S", middle, net, *fields[3:]])
        return text.replace(line, f"{near}\n{far}", 1)
    return change


def replaced(old, new):
    return lambda text: text.replace(old, new, 1)


def new_problems(cell, tmp_path):
    return [problem for problem in report(cell, tmp_path) if problem not in report(cell)]


@pytest.mark.parametrize("step", [5, -5])
def test_load_a_step_off_fails(step, tmp_path):
    name = chain("osv_buf_1", "VCC", "Y")[0].name
    width, load = (thousandths(parameters.load(), "osv_buf_1", key) for key in ("load_width", "load_length"))
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", grown(name, "l", step)))
    assert problems == [f"osv_buf_1: load from VCC to Y: {name} is w={um(width)} l={um(load + step)} um, "
                        f"where the table gives w={um(width)} l={um(load)} um"], problems


def test_missing_load_segment_fails(tmp_path):
    name = chain("osv_buf_1", "VCC", "Y_N")[-1].name
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", without(name)))
    assert "osv_buf_1: load from VCC to Y_N: no rppd string" in problems, problems


def test_extra_load_segment_fails(tmp_path):
    segments = chain("osv_buf_1", "VCC", "Y")
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", split(segments[-1].name, "Y")))
    expected = parameters.load()("osv_buf_1", "load_segments")
    assert problems == [f"osv_buf_1: load from VCC to Y: {segments_text(len(segments) + 1)}, "
                        f"where load_segments is {expected}"], problems


def test_short_string_fails(tmp_path):
    segments = chain("osv_buf_1", "D", "E")
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", shortened("osv_buf_1", "D", "E")))
    expected = parameters.load()("osv_buf_1", "rd_segments")
    assert problems == [f"osv_buf_1: R_D from D to E: {segments_text(len(segments) - 1)}, "
                        f"where rd_segments is {expected}"], problems


def test_more_emitters_fail(tmp_path):
    name, nx = first("osv_buf_1", "npn13g2").name, parameters.load()("osv_buf_1", "nx")
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", more_emitters(name)))
    assert problems == [f"osv_buf_1: {name} has nx={nx + 1}, where the table's nx is {nx}"], problems


def test_parallel_segment_fails(tmp_path):
    name = chain("osv_buf_1", "D", "E")[0].name
    line = line_of((CDL / "osv_buf_1.cdl").read_text(), name)
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", replaced(line, f"{line}\n{name}P{line[len(name):]}")))
    assert problems == ["osv_buf_1: R_D from D to E: 2 rppd strings in parallel, where one is expected"], problems


def test_unsized_resistor_fails(tmp_path):
    width, load = (thousandths(parameters.load(), "osv_buf_1", key) for key in ("load_width", "load_length"))
    resistor = f"XRX Y Y_N VEE rppd w={um(width)}u l={um(load)}u"
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", replaced(".ends", f"{resistor}\n.ends")))
    assert problems == ["osv_buf_1: XRX (rppd) is in no string that the table sizes"], problems


def test_missing_tail_fails(tmp_path):
    tail = first("osv_buf_1", "sg13_lv_nmos")
    source = chain("osv_buf_1", tail.nodes[2], "VEE")[0].name
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", without(tail.name)))
    assert sorted(problems) == sorted(["osv_buf_1: 0 unit tails, where tails is 1",
                                       f"osv_buf_1: R_D starts at {tail.nodes[0]}, which is no tail's drain",
                                       f"osv_buf_1: {source} (rppd) is in no string that the table sizes"]), problems


@pytest.mark.parametrize("step", [5, -5])
@pytest.mark.parametrize("key", ["w", "l"])
def test_wrong_source_resistor_fails(key, step, tmp_path):
    table = parameters.load()
    tail = first("osv_buf_1", "sg13_lv_nmos")
    source = chain("osv_buf_1", tail.nodes[2], "VEE")[0].name
    width, length = tail_kinds(table, "osv_buf_1")["unit_tail"].source
    drawn = (width + step, length) if key == "w" else (width, length + step)
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", grown(source, key, step)))
    assert problems == [f"osv_buf_1: R_E of {tail.name} from {tail.nodes[2]} to VEE: {source} is w={um(drawn[0])} "
                        f"l={um(drawn[1])} um, where source_resistor gives w={um(width)} l={um(length)} um"], problems


@pytest.mark.parametrize("step", [5, -5])
@pytest.mark.parametrize("cell, label, part, start, end",
                         [(cell, *string) for cell, listed in STRINGS.items() for string in listed])
def test_segment_a_step_off_fails(cell, label, part, start, end, step, tmp_path):
    name = chain(cell, start, end)[0].name
    width, length = (thousandths(parameters.load(), cell, f"{part}_{key}") for key in ("width", "length"))
    problems = new_problems(cell, edited(tmp_path, cell, grown(name, "w", step)))
    assert problems == [f"{cell}: {label} from {start} to {end}: {name} is w={um(width + step)} l={um(length)} um, "
                        f"where the table gives w={um(width)} l={um(length)} um"], problems


def test_bias_faults_fail(tmp_path):
    table = parameters.load()
    width, ref_length = (thousandths(table, "osv_bias_1", key) for key in ("core_load_width", "core_load_length"))
    nx, wide = table("osv_bias_1", "nx"), table("osv_bias_1", "ptat_nx")
    replica = tail_kinds(table, "osv_bias_1")["replica_tail"]
    ref = chain("osv_bias_1", "VCC", "C1")
    amplifier = chain("osv_bias_1", "XM", "C5")
    tail = first("osv_bias_1", "sg13_lv_nmos")
    source = chain("osv_bias_1", tail.nodes[2], "VEE")[0].name
    hbt = first("osv_bias_1", "npn13g2").name
    w, l = um(replica.width), um(replica.length)
    cases = [
        (grown(ref[0].name, "l"), f"osv_bias_1: core_load from VCC to C1: {ref[0].name} is w={um(width)} "
                                  f"l={um(ref_length + 5)} um, where the table gives w={um(width)} l={um(ref_length)} um"),
        (replaced(f" nx={wide}", f" nx={wide + 1}"), f"osv_bias_1: 0 npn13g2 with nx={wide}, where ptat_nx asks for one"),
        (replaced(" nx=1\n", f" nx={wide}\n"), f"osv_bias_1: 2 npn13g2 with nx={wide}, where ptat_nx asks for one"),
        (shortened("osv_bias_1", "VD", "VEE"), "osv_bias_1: divider_bottom from VD to VEE: "
                                                  f"{segments_text(table('osv_bias_1', 'divider_bottom_segments') - 1)}"),
        (without(amplifier[0].name), "osv_bias_1: amp_load from XM to C5: no rppd string"),
        (more_emitters(hbt), f"osv_bias_1: {hbt} has nx={nx + 1}"),
        (replaced(f" ng={replica.fingers}", f" ng={replica.fingers + 1}"),
         f"osv_bias_1: {tail.name} is w={w} l={l} ng={replica.fingers + 1},"),
        (replaced(".ends", f"{tail.name}B D9 VBIAS S9 VEE sg13_lv_nmos w={w}u l={l}u ng={replica.fingers}\n.ends"),
         f"osv_bias_1: {table('osv_bias_1', 'replica_tails') + 1} replica tails, where replica_tails is"),
        (grown(source, "l"), f"osv_bias_1: R_E of {tail.name} from {tail.nodes[2]} to VEE: {source} is "
                             f"w={um(replica.source[0])} l={um(replica.source[1] + 5)} um, where source_resistor gives"),
    ]
    for index, (change, complaint) in enumerate(cases):
        directory = tmp_path / str(index)
        directory.mkdir()
        problems = new_problems("osv_bias_1", edited(directory, "osv_bias_1", change))
        assert any(problem.startswith(complaint) for problem in problems), (complaint, problems)


@pytest.mark.parametrize("line, complaint", [
    ("XRD E D VEE rppd w=1u l=2.2x", "'2.2x' is not a length"),
    ("XRD E D VEE rppd w=1u l=", "'' is not a length"),
    ("XQA Y_N A E VEE npn13g2 nx=one", "'one' is not a count"),
    ("XQA Y_N A VEE npn13g2 nx=1", "XQA has 3 nodes, where npn13g2 has 4"),
    ("XQA Y_N A E VEE npn13g3 nx=1", "XQA: the model npn13g3 is none of npn13g2, sg13_lv_nmos, rsil, rppd"),
    ("XRD E D VEE rppd w=1u l=2.2u l=2.2u", "gives l twice"),
    ("XRD E D w=1u VEE rppd l=2.2u", "needs its nodes and model before its values"),
    (".ends osv_bias_1", "ends no open subcircuit"),
    ("R1 E D 100", "no line that this reader knows"),
])
def test_garbled_schematic_fails(line, complaint, tmp_path):
    path = tmp_path / "osv_buf_1.cdl"
    path.write_text(f".subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS\n{line}\n.ends osv_buf_1\n")
    with pytest.raises(CdlError, match=re.escape(complaint)):
        schematic("osv_buf_1", tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(CdlError, match="is missing"):
        report("osv_buf_1", tmp_path)
    (tmp_path / "osv_buf_1.cdl").write_text(".subckt osv_buf_2 A\n.ends\n")
    with pytest.raises(CdlError, match="has no subcircuit osv_buf_1"):
        report("osv_buf_1", tmp_path)
    (tmp_path / "osv_buf_1.cdl").write_text(".subckt osv_buf_1 A\n")
    with pytest.raises(CdlError, match="has no .ends"):
        report("osv_buf_1", tmp_path)
