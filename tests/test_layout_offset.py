"""The nominal offset on Magic's own extraction of the layout, and the layout offset
study's netlist variants.

The first case stands in for the offset_nominal row while sign-off's extracted netlist
is not mirror-symmetric where Magic's is (studies/layout_offset). It extracts the built
layout with signoff (run make all first) and bisects the offset of Magic's RC netlist on
ideal sources at tt and at ff, 125 C, 1.62 V, the worst corner of the study.
"""
import re
import shutil
import subprocess
import sys

import pytest

from lapse.benches import ROOT

STUDY = ROOT / "studies/layout_offset"
sys.path.insert(0, str(STUDY))

import symmetry  # noqa: E402
import table  # noqa: E402
import variants  # noqa: E402

VARIANT = "magic_rc_test"
OUT = f"build/studies/layout_offset/{VARIANT}"
CORNERS = ("tt_27_1v80", "ff_125_1v62")
# the row's limit
LIMIT_MV = 0.5


def sparse_deck(bench, copy):
    """The bench on ngspice's own sparse solver, as studies/layout_offset/Makefile writes it."""
    text = bench.read_text()
    assert text.count(".option method=gear klu\n") == 1, f"{bench}: no KLU option line"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text.replace(".option method=gear klu\n", ".option method=gear\n"))


def test_magic_extraction_holds_the_nominal_offset():
    assert shutil.which("signoff"), "signoff is not on PATH"
    layout = ROOT / "build/layout/nand2_comparator.gds"
    assert layout.is_file(), f"{layout} is missing; run make all first"
    subprocess.run(["signoff", "extract", "signoff/nand2_comparator.toml", "nand2_comparator"],
                   cwd=ROOT, check=True, capture_output=True, timeout=600)
    magic = ROOT / "build/signoff/nand2_comparator.extract.nand2_comparator/cells/nand2_comparator/rc/flat.spice"
    netlist = ROOT / OUT / "nand2_comparator.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("\n".join(variants.magic_netlist(magic)) + "\n")

    sparse_deck(ROOT / "benches/nand2_comparator/decision.spice",
                ROOT / "build/sparse_benches/decision.spice")
    result = subprocess.run(
        ["signoff", "sim", "studies/layout_offset/study.toml", "decision", "-D", f"variant={VARIANT}",
         "--corner", ",".join(CORNERS), "--out", f"{OUT}/sim"],
        cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout + result.stderr
    for corner in CORNERS:
        log = (ROOT / OUT / "sim/spec/decision" / f"{corner}_cload_10f/run.log").read_text()
        values = re.findall(r"^offset_nominal_mV = (\S+)$", log, flags=re.M)
        assert len(values) == 1, f"{corner}: no nominal offset in the log"
        assert abs(float(values[0])) <= LIMIT_MV, f"{corner}: {values[0]} mV"


NETLIST = """\
* test netlist
.subckt nand2_comparator VINP VINM CLK CLKN OUTP OUTM VDD VSS
X0 a CLK__label2xt0 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X1 b CLK__label2xt1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
Rw0 CLK CLK__label2xt0 100
Rw1 CLK CLK__label2xt1 300
Cw0 CLK__label2xt0 VSS 1e-15
Cw1 a VSS {a}
Cw2 b VSS {b}
.ends
"""


def write(tmp_path, a="2e-15", b="4e-15", text=None):
    path = tmp_path / "nand2_comparator.spice"
    path.write_text(text if text is not None else NETLIST.replace("{a}", a).replace("{b}", b))
    return path


def test_shorted_net_loses_its_resistors_and_keeps_its_capacitance(tmp_path):
    lines = variants.short_wiring(variants.read_lines(write(tmp_path)), {"CLK"})
    assert not [line for line in lines if line.startswith("R")]
    assert "Cw0 CLK VSS 1e-15" in lines
    assert any(line.startswith("X0 a CLK VSS") for line in lines)


@pytest.mark.parametrize("a, b", [("2e-15", "4e-15"), ("4e-15", "2e-15")])
def test_mirrored_capacitors_take_the_mean_in_both_orders(tmp_path, a, b):
    lumped = variants.short_wiring(variants.read_lines(write(tmp_path, a, b)), {variants.ALL})
    caps = {tuple(line.split()[1:3]): float(line.split()[3])
            for line in variants.mirror_caps(lumped) if line.startswith("C")}
    assert caps[("VSS", "a")] == pytest.approx(3e-15)
    assert caps[("VSS", "b")] == pytest.approx(3e-15)
    assert caps[("CLK", "VSS")] == pytest.approx(1e-15)


def test_mirroring_refuses_a_netlist_with_resistors(tmp_path):
    with pytest.raises(variants.NetlistError, match="resistors"):
        variants.mirror_caps(variants.read_lines(write(tmp_path)))


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(variants.NetlistError, match="missing"):
        variants.read_lines(tmp_path / "none.spice")


def test_garbled_netlist_is_an_error(tmp_path):
    path = write(tmp_path, text=NETLIST.replace("Rw1 CLK CLK__label2xt1 300", "Rw1 CLK"))
    with pytest.raises(variants.NetlistError, match="unexpected line"):
        variants.read_lines(path)


def test_magic_netlist_takes_the_port_names(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(".subckt flat " + " ".join(f"label{index}x" for index in range(8)) + "\n"
                    "R0 label2x label2x.n0 10\nC0 label2x.n0 label7x 1f\n.ends\n")
    lines = variants.magic_netlist(path)
    assert lines[0] == ".subckt nand2_comparator VINP VINM CLK CLKN OUTP OUTM VDD VSS"
    assert "R0 CLK label2x.n0 10" in lines
    assert "C0 label2x.n0 VSS 1f" in lines


def test_magic_netlist_with_other_ports_is_an_error(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(".subckt flat label0x label1x\n.ends\n")
    with pytest.raises(variants.NetlistError, match="no .subckt flat"):
        variants.magic_netlist(path)



def mirror_pair(tmp_path, left_ad="1", right_ad="1"):
    text = NETLIST.replace("{a}", "2e-15").replace("{b}", "2e-15")
    text = text.replace("X0 a CLK__label2xt0 VSS VSS sky130_fd_pr__nfet_01v8 ad=1",
                        f"X0 a CLK__label2xt0 VSS VSS sky130_fd_pr__nfet_01v8 ad={left_ad}")
    text = text.replace("X1 b CLK__label2xt1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1",
                        f"X1 b CLK__label2xt1 VSS VSS sky130_fd_pr__nfet_01v8 ad={right_ad}")
    return symmetry.parse(variants.read_lines(write(tmp_path, text=text)))


def test_mirror_devices_alike_are_reported_as_such(tmp_path):
    devices = mirror_pair(tmp_path)[0]
    assert symmetry.device_report(devices) == [
        "every device has a mirror image of the same size and diffusion figures"]


@pytest.mark.parametrize("left, right", [("1", "2"), ("2", "1")])
def test_unequal_diffusion_figures_are_reported_in_both_orders(tmp_path, left, right):
    devices = mirror_pair(tmp_path, left, right)[0]
    assert any("diffusion figures differ" in line for line in symmetry.device_report(devices))


@pytest.mark.parametrize("a, b", [("2e-15", "4e-15"), ("4e-15", "2e-15")])
def test_unequal_mirror_capacitors_are_reported_once(tmp_path, a, b):
    caps = symmetry.parse(variants.read_lines(write(tmp_path, a, b)))[1]
    assert symmetry.cap_report(caps) == [
        f"VSS-a {float(a) * 1e15:.4f} fF against VSS-b {float(b) * 1e15:.4f} fF"]


def test_capacitance_on_each_piece_of_clk(tmp_path):
    _, _, node_caps, resistors, terminals = symmetry.parse(variants.read_lines(write(tmp_path)))
    assert symmetry.node_report("CLK", node_caps, resistors, terminals) == [
        "CLK 0.000 fF", "CLK__label2xt0 1.000 fF X0.g", "CLK__label2xt1 0.000 fF X1.g"]


def run_log(folder, corner, text):
    path = folder / "variant/sim/spec/decision" / f"{corner}_cload_10f/run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_table_reads_both_offsets(tmp_path, capsys):
    run_log(tmp_path, "tt_27_1v80", "offset_nominal_mV = -0.537\noffset_1v1_mV = -3.56\n")
    table.main(["table.py", str(tmp_path), "tt_27_1v80", "variant"])
    assert capsys.readouterr().out.splitlines()[-1] == "| variant | -0.54 | -3.56 |"


@pytest.mark.parametrize("text", ["offset_nominal_mV = -0.5\n",
                                  "offset_nominal_mV = -0.5\noffset_nominal_mV = -0.4\noffset_1v1_mV = 1\n"],
                         ids=["missing", "twice"])
def test_table_refuses_a_log_without_exactly_one_figure(tmp_path, text):
    run_log(tmp_path, "tt_27_1v80", text)
    with pytest.raises(SystemExit, match="not once"):
        table.main(["table.py", str(tmp_path), "tt_27_1v80", "variant"])


def test_table_refuses_a_missing_log(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        table.main(["table.py", str(tmp_path), "tt_27_1v80", "variant"])
