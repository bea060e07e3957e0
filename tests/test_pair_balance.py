import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pair_balance  # noqa: E402
from pair_balance import PairBalanceError  # noqa: E402
import decks  # noqa: E402

CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "pair_balance.py"


def femto(text):
    return Decimal(text) * Decimal("1e-15")


def results(case, *pairs, limit=pair_balance.DEFAULT_LIMIT):
    return pair_balance.check(pair_balance.read(CASES / case), pairs, limit)




def run(capsys, *argv):
    code = pair_balance.main([str(argument) for argument in argv])
    return code, capsys.readouterr().out.splitlines()


# TOTALS

@pytest.mark.parametrize("case", ["pair_balance_even.spice", "pair_balance_case.spice"])
def test_totals_match_a_plain_sum(case):
    text = (CASES / case).read_text()
    found = re.findall(r"^Cw\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    assert len(found) == len(re.findall(r"^Cw", text, re.MULTILINE))
    expected = {}
    for first, second, value in found:
        for net in (first.lower(), second.lower()):
            expected[net] = expected.get(net, 0.0) + float(value)
    totals = pair_balance.read(CASES / case).totals
    assert {net: float(total) for net, total in totals.items()} == pytest.approx(expected, rel=1e-12)


def test_capacitor_between_the_sides_counts_on_both():
    totals = pair_balance.read(CASES / "pair_balance_even.spice").totals
    assert totals["q"] == femto("1.1")
    assert totals["q_n"] == femto("1.0")
    totals = pair_balance.read(CASES / "pair_balance_over.spice").totals
    assert totals["a"] == femto("1.101")
    assert totals["a_n"] == femto("1.0")


def test_continuation_line_is_joined():
    assert pair_balance.read(CASES / "pair_balance_over.spice").totals["b_n"] == femto("1.101")


def test_scale_suffix_is_read(tmp_path):
    path = decks.edited(tmp_path, "pair_balance_even.spice", "Cw2 Q VCC 0.35e-15", "Cw2 Q VCC 350a")
    assert pair_balance.read(path).totals["q"] == femto("1.1")


def test_names_match_without_regard_to_case():
    netlist = pair_balance.read(CASES / "pair_balance_case.spice")
    assert netlist.totals["ck_n"] == femto("2.0")
    assert netlist.totals["vee"] == femto("5.55")
    clock, latch = results("pair_balance_case.spice", ("ck", "CK_N"), ("QM", "qm_n"))
    assert clock["nets"] == ("CK", "CK_N")
    assert clock["totals"] == (femto("2.0"), femto("2.0")) and not clock["over"]
    assert latch["nets"] == ("qm", "QM_N")
    assert latch["spread"] == 5 and not latch["over"]


# LIMIT

def test_exactly_at_the_limit_passes(capsys):
    result, = results("pair_balance_even.spice", ("Q", "Q_N"))
    assert result["spread"] == 10 and not result["over"]
    code, lines = run(capsys, CASES / "pair_balance_even.spice", "--pair", "Q", "Q_N")
    assert code == 0
    assert lines == ["Q      1.10 fF  Q_N    1.00 fF    10.00%  ok",
                     "pair balance of pair_even: 1 pairs, 0 over the 10% limit"]


@pytest.mark.parametrize("pair", [("A", "A_N"), ("B", "B_N"), ("A_N", "A"), ("B_N", "B")],
                         ids=["larger first", "larger second", "larger second, named first",
                              "larger first, named second"])
def test_just_past_the_limit_fails(pair):
    result, = results("pair_balance_over.spice", pair)
    assert result["spread"] == Decimal("10.1")
    assert result["over"]


def test_main_fails_past_the_limit(capsys):
    code, lines = run(capsys, CASES / "pair_balance_over.spice", "--pair", "A", "A_N", "--pair", "B", "B_N")
    assert code == 1
    assert lines == ["A      1.10 fF  A_N    1.00 fF    10.10%  over the 10% limit",
                     "B      1.00 fF  B_N    1.10 fF    10.10%  over the 10% limit",
                     "pair balance of pair_over: 2 pairs, 2 over the 10% limit"]


@pytest.mark.parametrize("limit, code", [("10.1", 0), ("10.09", 1)])
def test_limit_option(capsys, limit, code):
    found, lines = run(capsys, CASES / "pair_balance_over.spice", "--pair", "A", "A_N", "--pair", "B_N", "B",
                       "--limit", limit)
    assert found == code
    assert lines[-1].endswith(f"over the {limit}% limit")


def test_command_exit_codes():
    passed = subprocess.run([sys.executable, str(TOOL), str(CASES / "pair_balance_even.spice"), "--pair", "Q", "Q_N"],
                            capture_output=True, text=True)
    failed = subprocess.run([sys.executable, str(TOOL), str(CASES / "pair_balance_over.spice"), "--pair", "B", "B_N"],
                            capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert failed.returncode == 1, failed.stdout + failed.stderr
    assert failed.stdout.splitlines()[-1] == "pair balance of pair_over: 1 pairs, 1 over the 10% limit"


# NETS

def test_missing_net_fails(capsys):
    code, lines = run(capsys, CASES / "pair_balance_even.spice", "--pair", "Q", "Q_N", "--pair", "D", "D_N")
    assert code == 1
    assert lines[1] == "D    D_N  not measured: D_N does not appear in pair_even"
    assert lines[-1] == "pair balance of pair_even: 2 pairs, 0 over the 10% limit, 1 not measured"


def test_net_without_wiring_capacitance_fails():
    result, = results("pair_balance_even.spice", ("D", "VBIAS"))
    assert result["problem"] == "VBIAS carries no wiring capacitance in pair_even"
    assert result["totals"] is None


def test_net_paired_with_itself_fails():
    result, = results("pair_balance_even.spice", ("Q", "q"))
    assert result["problem"] == "Q and q are one net"


def test_no_pair_fails(capsys):
    code, lines = run(capsys, CASES / "pair_balance_even.spice")
    assert code == 1
    assert lines == ["pair balance: no pair of nets was given"]
    with pytest.raises(PairBalanceError, match="no pair"):
        results("pair_balance_even.spice")


# BAD INPUTS

def test_garbled_value_fails(capsys):
    code, lines = run(capsys, CASES / "pair_balance_garbled.spice", "--pair", "Q", "Q_N")
    assert code == 1
    assert len(lines) == 1
    assert re.fullmatch(r"pair balance: .*pair_balance_garbled.spice:4: cannot read '1.2e-' as a capacitance",
                        lines[0])


def test_missing_file_fails(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "osv_none_1.spice", "--pair", "Q", "Q_N")
    assert code == 1
    assert len(lines) == 1 and lines[0].endswith("osv_none_1.spice is missing")


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "osv_empty_1.spice"
    path.write_text("\n")
    code, lines = run(capsys, path, "--pair", "Q", "Q_N")
    assert code == 1
    assert len(lines) == 1 and lines[0].endswith("osv_empty_1.spice is empty")


@pytest.mark.parametrize("old, new, complaint", [
    ("Cw1 Q VEE 0.5e-15", "Cw1 Q VEE", "Cw1 has 3 fields, where 4 are expected"),
    ("Cw1 Q VEE 0.5e-15", "Cw1 Q VEE 0.5e-15 0.1e-15", "Cw1 has 5 fields"),
    ("Cw1 Q VEE 0.5e-15", "Cw1 Q VEE -0.5e-15", "the capacitance -0.5e-15 is negative"),
    ("Cw1 Q VEE 0.5e-15", "Cw1 Q VEE nan", "cannot read 'nan'"),
    ("Cw1 Q VEE 0.5e-15", "Cw1 Q VEE 0.5e-15fF", "cannot read '0.5e-15fF'"),
    ("Cw1 Q VEE 0.5e-15", "Cw1 Q Q 0.5e-15", "Cw1 connects Q to itself"),
    ("Cw1 Q VEE 0.5e-15", "Cw0 Q VEE 0.5e-15", "Cw0 appears a second time"),
    ("Cw1 Q VEE 0.5e-15", "Cwire Q VEE 0.5e-15", "Cwire is not named Cw<n>"),
    ("Cw5 D e 1e-15\n.ends pair_even", ".ends pair_even\nCw5 D e 1e-15", "Cw5 lies outside a subcircuit"),
    (".ends pair_even", "", "pair_even has no .ends"),
    (".ends pair_even", ".ends pair_even\n.subckt pair_other A\n.ends pair_other", "holds 2 subcircuits"),
    (".subckt pair_even", ".subckt pair_even\n.subckt pair_inner", "a .subckt inside pair_even"),
], ids=["three fields", "five fields", "negative", "nan", "unit", "one net", "twice", "name", "outside",
        "no ends", "two subcircuits", "nested"])
def test_garbled_netlist_fails(tmp_path, old, new, complaint):
    path = decks.edited(tmp_path, "pair_balance_even.spice", old, new)
    with pytest.raises(PairBalanceError, match=re.escape(complaint)):
        pair_balance.read(path)


def test_netlist_without_a_subcircuit_fails(tmp_path, capsys):
    path = tmp_path / "osv_flat_1.spice"
    path.write_text("* osv_flat_1, extracted by Magic\nCw0 Q VEE 1e-15\n")
    with pytest.raises(PairBalanceError, match="Cw0 lies outside a subcircuit"):
        pair_balance.read(path)
    path.write_text("* osv_flat_1, extracted by Magic\nR0 Q VEE 1k\n")
    code, lines = run(capsys, path, "--pair", "Q", "Q_N")
    assert code == 1
    assert len(lines) == 1 and lines[0].endswith("osv_flat_1.spice holds no subcircuit")


def test_leading_continuation_line_fails(tmp_path):
    path = tmp_path / "osv_cut_1.spice"
    path.write_text("+ Q VEE 1e-15\n.subckt osv_cut_1 Q\n.ends osv_cut_1\n")
    with pytest.raises(PairBalanceError, match="continuation line with nothing before it"):
        pair_balance.read(path)


@pytest.mark.parametrize("limit", ["-1", "ten", "nan"])
def test_bad_limit_fails(limit):
    with pytest.raises(SystemExit) as stopped:
        pair_balance.main([str(CASES / "pair_balance_even.spice"), "--pair", "Q", "Q_N", "--limit", limit])
    assert stopped.value.code != 0
