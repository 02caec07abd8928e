"""The supply sweep study's judge on the log excerpts of tests/cases/supply_sweep, and its deck against sign-off's."""
import json
import re
import shutil
import subprocess
import sys

import pytest

from lapse.benches import ROOT

STUDY = ROOT / "studies/supply_sweep"
sys.path.insert(0, str(STUDY))

import judge  # noqa: E402
import sweep  # noqa: E402

CASES = ROOT / "tests/cases/supply_sweep"
MEASURE = (CASES / "measure.txt").read_text()
SEARCH = (CASES / "search_decided.txt").read_text()
UNDECIDED = (CASES / "search_undecided.txt").read_text()
# the larger of the two signs in measure.txt
DELAY_PS = 343.034
# three times the larger delay of search_decided.txt
SHORTEST_PHASE_PS = 1029.0

EXTRACTED = ROOT / "build/extracted/nand2_comparator.spice"
CHECK = ROOT / "build/studies/supply_sweep/check"
# Both runs load the same deck structure, netlist and models, so they agree to well under
# a picosecond. 1% still catches a factor of 2 or a delay taken from another edge.
AGREE = 0.01


def setting(text, **figures):
    for name, value in figures.items():
        text, count = re.subn(rf"^({name}\s*=\s*)\S+", rf"\g<1>{value}", text, flags=re.M)
        assert count == 1, name
    return text


def write_point(out, vdd, measure=None, search=SEARCH, tries=1):
    folder = out / judge.name_of(vdd)
    for attempt in range(1, tries + 1):
        (folder / f"search_{attempt}").mkdir(parents=True)
        (folder / f"search_{attempt}" / "ngspice.log").write_text(setting(search, vdd_v=vdd))
    if measure is not None:
        (folder / "measure").mkdir()
        (folder / "measure" / "ngspice.log").write_text(setting(measure, vdd_v=vdd))
    return folder


def run_judge(out, supplies, capsys):
    status = judge.main([str(out), ",".join(f"{vdd:g}" for vdd in supplies)])
    return status, capsys.readouterr()


def test_measured_point_passes(tmp_path, capsys):
    write_point(tmp_path, 1.8, MEASURE)
    point = judge.judge_point(tmp_path / "1v80", 1.8)
    assert point["failures"] == []
    assert point["delay_ps"] == pytest.approx(DELAY_PS)
    assert point["energy_fj"] == pytest.approx(654.013)

    status, printed = run_judge(tmp_path, [1.8], capsys)
    assert status == 0
    assert "| 1.8 | 1.03 ns | 137 ps | 1.03 ns | 1.03 ns | 343 ps | 654.0 | pass |" in printed.out
    assert "Sweep PASS" in printed.out


@pytest.mark.parametrize("value, passes", [(98.9, False), (99.1, True)])
def test_reset_limit(tmp_path, value, passes):
    write_point(tmp_path, 1.8, setting(MEASURE, reset_neg_pct=value))
    failures = judge.judge_point(tmp_path / "1v80", 1.8)["failures"]
    assert failures == ([] if passes else ["reset to 98.9% (negative input)"])


# Each level on the right side of VDD/2 at 1.8 V, and just across it.
@pytest.mark.parametrize("figure, good, bad, reason", [
    ("right_pos_v", 0.899, 0.901, "no decision"),
    ("wrong_min_pos_v", 0.901, 0.899, "wrong decision"),
    ("right_max_hold_pos_v", 0.899, 0.901, "lost in hold"),
    ("wrong_min_hold_pos_v", 0.901, 0.899, "lost in hold"),
])
def test_levels_at_half_the_supply(tmp_path, figure, good, bad, reason):
    write_point(tmp_path / "good", 1.8, setting(MEASURE, **{figure: good}))
    write_point(tmp_path / "bad", 1.8, setting(MEASURE, **{figure: bad}))
    assert judge.judge_point(tmp_path / "good/1v80", 1.8)["failures"] == []
    assert judge.judge_point(tmp_path / "bad/1v80", 1.8)["failures"] == [f"{reason} (positive input)"]


def test_undecided_measure_has_no_delay(tmp_path, capsys):
    write_point(tmp_path, 1.8, setting(MEASURE, right_neg_v=1.79))
    point = judge.judge_point(tmp_path / "1v80", 1.8)
    assert point["delay_ps"] is None
    assert point["failures"] == ["no decision (negative input)"]
    status, printed = run_judge(tmp_path, [1.8], capsys)
    assert status == 1
    assert "| no decision | none | no decision (negative input) |" in printed.out


@pytest.mark.parametrize("phase, passes", [(SHORTEST_PHASE_PS - 0.1, False), (SHORTEST_PHASE_PS, True)])
def test_phases_of_three_delays(tmp_path, phase, passes):
    write_point(tmp_path, 1.8, setting(MEASURE, thold_ps=phase))
    failures = judge.judge_point(tmp_path / "1v80", 1.8)["failures"]
    assert failures == ([] if passes else ["hold phase under 3 delays"])


@pytest.mark.parametrize("listed", [(0.9, 1.8), (1.8, 0.9)])
@pytest.mark.parametrize("low, high, passes", [(500, 343, True), (343, 500, False), (343, 343, False)])
def test_delay_falls_with_the_supply(tmp_path, capsys, listed, low, high, passes):
    write_point(tmp_path, 0.9, setting(MEASURE, delay_pos_ps=low, delay_neg_ps=low))
    write_point(tmp_path, 1.8, setting(MEASURE, delay_pos_ps=high, delay_neg_ps=high))
    status, printed = run_judge(tmp_path, listed, capsys)
    assert status == (0 if passes else 1)
    assert ("delay does not fall from 0.9 to 1.8 V" in printed.out) != passes
    # rows in order of supply, whatever order they were listed in
    assert printed.out.index("| 0.9 |") < printed.out.index("| 1.8 |")


def test_point_with_no_decision(tmp_path, capsys):
    write_point(tmp_path, 0.6, search=UNDECIDED, tries=judge.SEARCH_TRIES)
    write_point(tmp_path, 1.8, MEASURE)
    point = judge.judge_point(tmp_path / "0v60", 0.6)
    assert point["delay_ps"] is None and point["energy_fj"] is None
    assert point["failures"] == ["no decision with phases of 10 us (A and B at 0.55 and 0.58 V at the "
                                 "end of evaluate, positive input)"]
    status, printed = run_judge(tmp_path, [0.6, 1.8], capsys)
    assert status == 1
    row = next(line for line in printed.out.splitlines() if line.startswith("| 0.6 |"))
    assert "| no decision | none | no decision with phases of 10 us" in row
    assert "pass" not in row and "| 0 " not in row
    assert "Sweep FAIL: 0.6 V: no decision" in printed.out


def test_search_cut_short_is_an_error(tmp_path, capsys):
    write_point(tmp_path, 0.6, search=UNDECIDED, tries=judge.SEARCH_TRIES - 1)
    status, printed = run_judge(tmp_path, [0.6], capsys)
    assert status == 2
    assert "stops its search after 3 of 4 tries" in printed.err


@pytest.mark.parametrize("case", ["no point folder", "no measure log", "no search log"])
def test_missing_input_fails(tmp_path, capsys, case):
    write_point(tmp_path, 0.9, MEASURE)
    if case != "no point folder":
        folder = write_point(tmp_path, 1.8, MEASURE)
        shutil.rmtree(folder / ("measure" if case == "no measure log" else "search_1"))
    status, printed = run_judge(tmp_path, [0.9, 1.8], capsys)
    assert status == 2
    assert printed.out == ""
    assert "judge:" in printed.err


@pytest.mark.parametrize("text", [
    (CASES / "garbled.txt").read_text(),
    setting(MEASURE, energy_neg_fj="failed"),
    MEASURE + "delay_pos_ps        =  3.41459e+02\n",
    setting(MEASURE, vdd_v=0.9),
])
def test_garbled_input_fails(tmp_path, capsys, text):
    folder = write_point(tmp_path, 1.8, MEASURE)
    (folder / "measure" / "ngspice.log").write_text(text)
    status, printed = run_judge(tmp_path, [1.8], capsys)
    assert status == 2
    assert printed.out == ""


def extracted_netlist():
    """The extracted netlist of the built layout, extracted again when the layout is newer."""
    gds = ROOT / "build/layout/nand2_comparator.gds"
    assert gds.is_file(), "no built layout; run make layout first"
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime < gds.stat().st_mtime:
        result = subprocess.run(["signoff", "extract", "signoff/nand2_comparator.toml", "nand2_comparator"],
                                cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0 and EXTRACTED.is_file(), result.stdout + result.stderr
    return EXTRACTED


def test_delay_at_the_sized_clock_matches_signoff():
    assert shutil.which("signoff"), "signoff is not on PATH"
    extracted_netlist()
    clock = json.loads((ROOT / "designs/nand2_comparator/sizing.json").read_text())["clock"]
    ours = sweep.run_at_clock(1.8, EXTRACTED, CHECK / "study", clock, 5e-12)
    assert [judge.outcome(ours, sign) for sign in judge.SIGNS] == [None, None]

    out = CHECK / "signoff"
    result = subprocess.run(["signoff", "sim", "signoff/nand2_comparator.toml", "transient",
                             "--corner", "tt_27_1v80", "--out", str(out.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    logs = list((out / "spec/transient").glob("tt_27_1v80_*/run.log"))
    assert len(logs) == 1, logs
    values = re.findall(r"^delay_ps\s*=\s*(\S+)", logs[0].read_text(), flags=re.M)
    assert len(values) == 1, "the transient bench printed no delay_ps"
    theirs = float(values[0])
    assert judge.delay_ps(ours) == pytest.approx(theirs, rel=AGREE)


# The 0.6 V point of the run of 2026-12-26: a search delay of 4.05684 us, and phases set
# to three of it, rounded up to the picosecond, which ngspice prints as 1.21705e+07 ps
@pytest.mark.parametrize("phase, passes", [(1.21705e7, True), (1.21700e7, False)])
def test_phase_printed_in_six_digits_holds_three_delays(tmp_path, phase, passes):
    search = setting(SEARCH, delay_pos_ps=4.05669e6, delay_neg_ps=4.05684e6)
    measure = setting(MEASURE, teval_ps=phase, thold_ps=phase, treset_ps=phase)
    write_point(tmp_path, 1.8, measure, search=search)
    failures = judge.judge_point(tmp_path / "1v80", 1.8)["failures"]
    assert ("evaluate phase under 3 delays" not in failures) == passes
