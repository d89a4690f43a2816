import numpy as np
import pytest

from hohold import coverage

GATES = """.subckt tg_big A B CTRL CTRLB VDD VSS
xn A CTRL B VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15
xp A CTRLB B VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35
.ends tg_big
"""

FLIP = """.subckt flip VDD VSS INP INN VTCM VCMI XP XN OUTP OUTN P1N P1NB P1T P1TB P1 P1B P1E P1EB P2 P2B
xs1np INP BP P1N P1NB VDD VSS tg_big
xs1tp VTCM BP P1T P1TB VDD VSS tg_big
xs2p XP VCMI P1E P1EB VDD VSS tg_big
xs3p BP OUTP P2 P2B VDD VSS tg_big
xcp1 XP BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2 XP BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp3 XP BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp4 XP BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs1nn INN BN P1N P1NB VDD VSS tg_big
xs1tn VTCM BN P1T P1TB VDD VSS tg_big
xs2n XN VCMI P1E P1EB VDD VSS tg_big
xs3n BN OUTN P2 P2B VDD VSS tg_big
xcn1 XN BN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn2 XN BN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn3 XN BN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn4 XN BN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs4 OUTP OUTN P1 P1B VDD VSS tg_big
.ends flip
"""

NETLIST = GATES + FLIP


def block_of(netlist, name):
    return coverage.subcircuits(netlist)[name]


def test_fault_list_counts_every_device_and_capacitor():
    faults = coverage.fault_list(NETLIST)
    assert len(faults) == 9 * 2 * 6 + 2 * 3
    assert len({fault.name for fault in faults}) == len(faults)
    assert faults[0].name == "xs1np.xn.short_gd"
    assert faults[-1].name == "hold_n.high"


def test_fault_list_refuses_a_netlist_without_the_network():
    with pytest.raises(coverage.CoverageError):
        coverage.fault_list(GATES)
    with pytest.raises(coverage.CoverageError):
        coverage.fault_list(NETLIST.replace("xs4 OUTP", "xs5 OUTP"))


def test_gate_drain_short_lands_on_one_instance_only():
    fault = coverage.Fault("xs3p.xp.short_gd", "short_gd", "xs3p", "xp")
    planted = coverage.plant(NETLIST, fault)
    faulty = block_of(planted, "tg_big_xs3p_fault")
    assert "rfault CTRLB A 100" in faulty
    flip = block_of(planted, "flip")
    assert flip[coverage.find_line(flip, "xs3p")].endswith("tg_big_xs3p_fault")
    assert flip[coverage.find_line(flip, "xs3n")].endswith("tg_big")
    assert block_of(planted, "tg_big") == block_of(NETLIST, "tg_big")


def test_opens_rewire_the_named_terminal():
    drain = block_of(coverage.plant(NETLIST, coverage.Fault("a", "open_d", "xs2n", "xn")), "tg_big_xs2n_fault")
    assert drain[1].split()[1:5] == ["fault_open", "CTRL", "B", "VSS"]
    assert "rfault fault_open A 100meg" in drain
    source = block_of(coverage.plant(NETLIST, coverage.Fault("b", "open_s", "xs2n", "xp")), "tg_big_xs2n_fault")
    assert source[2].split()[1:5] == ["A", "CTRLB", "fault_open", "VDD"]
    gate = block_of(coverage.plant(NETLIST, coverage.Fault("c", "open_g", "xs2n", "xn")), "tg_big_xs2n_fault")
    assert gate[1].split()[1:5] == ["A", "fault_open", "B", "VSS"]
    assert "cfault fault_open 0 10f" in gate


def test_capacitor_faults_scale_area_by_thirty_percent():
    low = block_of(coverage.plant(NETLIST, coverage.Fault("hold_p.low", "low", "p")), "flip")
    high = block_of(coverage.plant(NETLIST, coverage.Fault("hold_n.high", "high", "n")), "flip")
    unit_low = low[coverage.find_line(low, "xcp2")]
    unit_high = high[coverage.find_line(high, "xcn4")]
    assert "w=8.3666 l=8.3666" in unit_low
    assert "w=11.4018 l=11.4018" in unit_high
    assert "w=10 l=10" in low[coverage.find_line(low, "xcn1")]
    shorted = block_of(coverage.plant(NETLIST, coverage.Fault("hold_n.short", "short", "n")), "flip")
    assert "rfault XN BN 100" in shorted


PORTS = "VDD VSS INP INN VTCM OUTP OUTN OAP OAN CMO CMC VCMI VCM VBN VBP PD P1N P1NB P1T P1TB P1 P1B P1E P1EB P2 P2B"


def extracted_core():
    """A flat sh_core as extraction leaves it: ports in capitals, inner nets in lower case,
    each switch device in two fingers of opposite orientation, parasitics beside them."""
    switches, plates = coverage.network()
    ports = {port.lower(): port for port in PORTS.split()}
    lines = [f".subckt sh_core {PORTS}"]
    count = 0
    for devices in switches.values():
        for device in devices.values():
            drain, gate, source = (ports.get(net, net) for net in (device.drain, device.gate, device.source))
            body = "VSS" if "nfet" in device.model else "VDD"
            for first, second in ((drain, source), (source, drain)):
                lines.append(f"X{count} {first} {gate} {second} {body} {device.model} w={device.width / 2:g} l=0.15")
                count += 1
    for top, bottom, units in plates.values():
        for _ in range(units):
            lines.append(f"X{count} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03")
            count += 1
    lines += ["X900 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=11.03", "C0 xflip_bp VSS 1.5f", ".ends"]
    return "* sh_core, extracted\n" + "\n".join(lines) + "\n"


def test_extracted_core_gives_the_schematic_fault_list():
    extracted = coverage.fault_list(extracted_core())
    schematic = coverage.fault_list(NETLIST)
    assert [fault.name for fault in extracted] == [fault.name for fault in schematic]


def test_extracted_open_rewires_every_finger_at_the_named_end():
    planted = coverage.plant(extracted_core(), coverage.Fault("a", "open_s", "xs4", "xp"))
    assert planted.startswith("* sh_core, extracted")
    core = block_of(planted, "sh_core")
    rewired = [line.split()[1:4] for line in core if line.startswith("X") and "fault_open" in line]
    assert rewired == [["OUTP", "P1B", "fault_open"], ["fault_open", "P1B", "OUTP"]]
    assert "rfault fault_open OUTN 100meg" in core
    gate = block_of(coverage.plant(extracted_core(), coverage.Fault("b", "open_g", "xs1np", "xn")), "sh_core")
    assert sum(line.split()[2:3] == ["fault_open"] for line in gate) == 2
    assert "cfault fault_open 0 10f" in gate


def test_extracted_shorts_and_capacitors_use_the_extracted_nets():
    short = block_of(coverage.plant(extracted_core(), coverage.Fault("c", "short_gd", "xs3p", "xp")), "sh_core")
    assert "rfault P2B xflip_bp 100" in short
    low = block_of(coverage.plant(extracted_core(), coverage.Fault("d", "low", "n")), "sh_core")
    scaled = [line for line in low if "w=9.2284" in line]
    assert len(scaled) == 4 and all(line.split()[1:3] == ["xn", "xflip_bn"] for line in scaled)
    assert "X900 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=11.03" in low


def test_extracted_core_with_a_finger_missing_is_refused():
    core = extracted_core().splitlines()
    missing = "\n".join(line for line in core if not line.startswith("X1 ")) + "\n"
    with pytest.raises(coverage.CoverageError, match="not the schematic's"):
        coverage.fault_list(missing)
    extra = extracted_core().replace(".ends", "X901 xp xflip_bp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n.ends")
    with pytest.raises(coverage.CoverageError, match="unit capacitors"):
        coverage.fault_list(extra)


def record(fail_at=None, pass_level=1.8):
    time = np.linspace(0, 7e-6, 701)
    start = np.where(time > 0.333e-6, 1.8, 0.0)
    fail = np.where(time > fail_at, 1.8, 0.0) if fail_at is not None else np.zeros_like(time)
    done = np.where(time > 5.5e-6, 1.8, 0.0)
    passed = np.where(time > 5.5e-6, pass_level, 0.0)
    clr = np.where((time > 1.2e-6) & (time < 5e-6), 0.0, 1.8)
    return {"time": time, "start": start, "fail": fail, "done": done, "pass": passed, "clr": clr}


def test_verdict_reads_latched_fail_and_pass():
    assert coverage.verdict(record(fail_at=1.2e-6), 1.8) is True
    assert coverage.verdict(record(), 1.8) is False
    assert coverage.verdict(record(pass_level=0.0), 1.8) is True


def test_verdict_ignores_fail_while_clear_is_high():
    early = record(fail_at=0.1e-6)
    early["fail"][early["time"] > 1.1e-6] = 0.0
    assert coverage.verdict(early, 1.8) is False
    assert coverage.verdict(record(fail_at=4.9e-6), 1.8) is True
    assert coverage.verdict(record(fail_at=5.2e-6), 1.8) is False


def test_verdict_refuses_unfinished_runs():
    unfinished = record()
    unfinished["done"] = np.zeros_like(unfinished["time"])
    with pytest.raises(coverage.CoverageError):
        coverage.verdict(unfinished, 1.8)


def test_main_fails_without_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert coverage.main([]) == 1
    assert "error" in capsys.readouterr().err


def test_faults_that_plant_the_same_circuit_share_one_run():
    core = extracted_core()
    faults = coverage.fault_list(core)
    planted, same = coverage.collapse(core, faults)
    by_name = {fault.name: fault for fault in faults}
    # both devices of a transmission gate join its two nets
    assert same[by_name["xs4.xp.short_ds"]] is by_name["xs4.xn.short_ds"]
    assert same[by_name["xs4.xn.short_ds"]] is by_name["xs4.xn.short_ds"]
    assert same[by_name["xs4.xp.short_gd"]] is by_name["xs4.xp.short_gd"]
    assert all(coverage.circuit(planted[fault]) == coverage.circuit(planted[same[fault]]) for fault in faults)
    assert len({same[fault] for fault in faults}) < len(faults)


def test_a_run_waits_for_a_free_core(monkeypatch, tmp_path):
    cores = coverage.Cores()
    cores.cores = 2
    readings = iter([3, 3, 2])
    monkeypatch.setattr(coverage.Cores, "ready", staticmethod(lambda: next(readings)))
    waits = []
    monkeypatch.setattr(coverage.time, "sleep", waits.append)
    with (tmp_path / "log").open("w") as log:
        # none of its own running, so the first run starts however busy the machine is
        assert cores.run(["true"], tmp_path, log) == 0
        assert waits == []
        cores.active = 1
        assert cores.run(["true"], tmp_path, log) == 0
    assert len(waits) == 2
    assert cores.active == 1
