import re
from pathlib import Path

import numpy as np
import pytest

from jewel_tank import stress
from jewel_tank.measure import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"


def run(**nets):
    time = np.linspace(0.0, 1e-9, 2001)
    data = {"time": time}
    for name, value in nets.items():
        data[name] = value(time) if callable(value) else np.full_like(time, value)
    return data


def swing(time):
    return 1.0 + 1.2 * np.sin(2 * np.pi * 4e9 * time)


def test_terminals_follow_ports_and_inner_nets():
    devices = stress.device_terminals(CASES / "jewel_tank.spice", CASES)
    assert devices["xcore.XM1"] == ("inp", "xdut.xcore.gate", "0")
    assert devices["xcore.XM2"] == ("vdd", "inp", "xdut.xcore.mid")
    assert devices["xdetector.XM1"] == ("inp", "inp", "0")
    assert "xdetector.XM3" not in devices
    assert devices["xbank1.XM0"] == ("xdut.xbank1.a", "xdut.xbank1.gate", "xdut.xbank1.b")


def test_kit_cells_off_the_tank_are_not_judged():
    devices = stress.device_terminals(CASES / "jewel_tank.spice", CASES)
    assert not any(name.startswith(("xbank1.x", "xbank2.x")) for name in devices)
    assert not any(name.startswith("xbank1.XR") for name in devices)


def test_largest_voltage_of_a_known_run():
    devices = stress.device_terminals(CASES / "jewel_tank.spice", CASES)
    banks = {f"xdut.{bank}.{net}": value for bank in ("xbank1", "xbank2")
             for net, value in (("a", 0.0), ("b", 0.0), ("gate", 1.6))}
    data = run(inp=swing, vdd=1.8, **{"xdut.xcore.gate": 0.5, "xdut.xcore.mid": 0.2}, **banks)
    value, device = stress.largest_v(data, devices)
    assert value == pytest.approx(2.2, abs=2e-3)
    assert device in ("xcore.XM1", "xdetector.XM1")


def test_worst_device_in_either_order():
    data = run(a=1.9, b=0.1, c=1.2)
    devices = {"first": ("a", "b", "0"), "second": ("c", "0", "0")}
    assert stress.largest_v(data, devices) == (pytest.approx(1.9), "first")
    devices = {"second": ("c", "0", "0"), "first": ("a", "b", "0")}
    assert stress.largest_v(data, devices) == (pytest.approx(1.9), "first")


def test_gate_to_drain_counts():
    data = run(drain=-0.3, gate=1.8, source=0.0)
    assert stress.largest_v(data, {"device": ("drain", "gate", "source")})[0] == pytest.approx(2.1)


def test_unsaved_net_fails():
    data = run(a=1.0)
    with pytest.raises(WaveformError, match="not saved"):
        stress.largest_v(data, {"device": ("a", "missing", "0")})


def test_no_device_fails():
    with pytest.raises(WaveformError):
        stress.largest_v(run(a=1.0), {})


def test_missing_instance_fails(tmp_path):
    top = (CASES / "jewel_tank.spice").read_text().replace("xdetector inp vss peak_detector\n", "")
    (tmp_path / "jewel_tank.spice").write_text(top)
    with pytest.raises(WaveformError, match="xdetector"):
        stress.device_terminals(tmp_path / "jewel_tank.spice", CASES)


def test_function_bench_writes_the_saved_nets():
    deck = (ROOT / "benches" / "function.sp").read_text()
    written = re.search(r"wrdata function_nodes.txt (.*?)\n\.endc", deck, re.S)
    assert written is not None
    assert tuple(re.findall(r"v\(([^)]*)\)", written.group(1))) == stress.SAVED_NETS


def test_saved_nets_cover_every_judged_device():
    netlists = ROOT / "build" / "netlist"
    if not (netlists / "vco_core.spice").is_file():
        pytest.fail("build/netlist is missing: run make netlist first")
    devices = stress.device_terminals(ROOT / "spice" / "jewel_tank.spice", netlists)
    needed = {net for nets in devices.values() for net in nets} - {"0"}
    assert needed <= set(stress.SAVED_NETS)
