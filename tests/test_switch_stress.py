import numpy as np
import pytest

from benches import switch_stress

NETLIST = """* two devices
.subckt bootstrap_switch vin vout clks vdd vss
xone vout gate vin
+ bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap gate bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cwire gate vss 2f  $ not a device
.ends bootstrap_switch
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return switch_stress.switch_devices(path)


def waves(gate_p, gate_n):
    time = np.linspace(0, 1e-6, 11)
    flat = np.zeros_like(time)
    data = {"time": time}
    for instance, gate in (("xswp", gate_p), ("xswn", gate_n)):
        data[f"v({instance}.gate)"] = gate
        data[f"v({instance}.bottom)"] = flat + 0.3
    for net, level in (("vinp", 0.2), ("vinn", 0.2), ("topp", 0.1), ("topn", 0.1)):
        data[f"v({net})"] = flat + level
    return data


def test_devices_from_netlist(tmp_path):
    ports, devices = netlist(tmp_path)
    assert ports == ["vin", "vout", "clks", "vdd", "vss"]
    assert devices == [("xone", "fet", ["vout", "gate", "vin", "bottom"]), ("xcap", "cap", ["gate", "bottom"])]


@pytest.mark.parametrize("swap", [False, True])
def test_largest_pair_either_switch(tmp_path, swap):
    ports, devices = netlist(tmp_path)
    low = np.full(11, 1.0)
    high = np.full(11, 1.0)
    high[7] = 2.5
    gate_p, gate_n = (high, low) if swap else (low, high)
    rows = switch_stress.device_voltages(waves(gate_p, gate_n), ports, devices)
    device, value, pair, at = max(rows, key=lambda row: row[1])
    assert device == ("xswp.xone" if swap else "xswn.xone")
    assert pair == "d-g"
    assert value == pytest.approx(2.4)
    assert at == pytest.approx(0.7e-6)
    capacitor = [row for row in rows if row[0] == ("xswp.xcap" if swap else "xswn.xcap")][0]
    assert capacitor[1] == pytest.approx(2.2)


def test_missing_node_fails(tmp_path):
    ports, devices = netlist(tmp_path)
    data = waves(np.ones(11), np.ones(11))
    del data["v(xswn.bottom)"]
    with pytest.raises(switch_stress.StressError, match="xswn.bottom"):
        switch_stress.device_voltages(data, ports, devices)


def test_unreadable_netlist_fails(tmp_path):
    with pytest.raises(switch_stress.StressError):
        netlist(tmp_path, NETLIST.replace("vin vout clks vdd vss", "vin vout clks vdd"))
    with pytest.raises(switch_stress.StressError):
        netlist(tmp_path, NETLIST.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_generic_po"))
    with pytest.raises(switch_stress.StressError):
        netlist(tmp_path, NETLIST.replace("cwire gate vss 2f", "rwire gate vss 2k"))
    with pytest.raises(switch_stress.StressError):
        netlist(tmp_path, "* nothing here\n")
