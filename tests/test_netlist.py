import pytest

from hohold import netlist

CORE = """* extracted
.subckt sh_core VDD VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=1
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5 l=1
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=1
X3 A VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1
C0 A VSS 1f
.ends
.subckt other A B
X0 A B B B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1
X1 A B B B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1
.ends
"""


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_become_one_device_with_their_junctions_kept():
    lines = netlist.merge_fingers(CORE).splitlines()
    core = lines[lines.index(".subckt sh_core VDD VSS A B G") + 1:lines.index(".ends")]
    devices = [line for line in core if line.startswith("X")]
    assert len(devices) == 3
    merged = parameters(devices[0])
    assert devices[0].split()[1:4] == ["A", "G", "B"]
    assert merged["m"] == "2"
    # the second finger runs from B to A, so its source areas count as drain
    assert float(merged["ad"]) == pytest.approx((1 + 1) / 2)
    assert float(merged["as"]) == pytest.approx((2 + 3) / 2)
    assert float(merged["ps"]) == pytest.approx((6 + 8) / 2)
    assert "m" not in parameters(devices[1]) and parameters(devices[1])["w"] == "4"
    assert "C0 A VSS 1f" in core


def test_other_subcircuits_are_left_alone():
    text = netlist.merge_fingers(CORE)
    assert text.split(".subckt other A B")[1] == CORE.split(".subckt other A B")[1]


def test_a_netlist_without_the_core_is_refused():
    with pytest.raises(ValueError):
        netlist.merge_fingers(".subckt other A B\n.ends\n")


def test_nominal_reads_the_mismatch_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n")
    assert netlist.nominal(header)
    header.write_text(".param MC_MM_SWITCH=1\n")
    assert not netlist.nominal(header)
    header.write_text(".param other=1\n")
    with pytest.raises(ValueError):
        netlist.nominal(header)


def test_a_deck_gets_the_header_and_netlist_and_absolute_paths():
    text = "title\n.include spice/hohold.spice\nad [a] [b] dut\n.model dut d_cosim sim_args=[\"$ROOT/x.vvp\"]\n" \
           ".control\nset num_threads=1\n.endc\n"
    lines = netlist.deck(text, "/run/header.spice", "/run/cells.spice", ", merged").splitlines()
    assert lines[:3] == ["title, merged", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {netlist.ROOT / 'spice/hohold.spice'}"
    assert str(netlist.ROOT / "x.vvp") in lines[5]


def test_a_deck_on_more_than_one_thread_is_refused():
    with pytest.raises(ValueError):
        netlist.deck("title\n.control\n.endc\n", "h", "n")
