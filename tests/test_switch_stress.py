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


def tracking_waves(errors, edges=len(switch_stress.LEVELS)):
    """clks falling at 250 ns in each period, the sources constant within a period, and the
    held difference off from the source by errors[k] in period k."""
    period = switch_stress.PERIOD
    time = np.arange(0, edges * period, 1e-9)
    index = (time // period).astype(int)
    clks = np.where(time % period < 250e-9, 1.8, 0.0)
    source = np.array([0.1 * k - 0.5 for k in range(edges)])[index]
    data = {"time": time, "v(clks)": clks, "v(vinpext)": 0.6 + source / 2, "v(vinnext)": 0.6 - source / 2}
    held = source + np.asarray(errors)[index]
    data["v(topp)"] = 0.6 + held / 2
    data["v(topn)"] = 0.6 - held / 2
    return data


@pytest.mark.parametrize("worst, other, sign", [(3, 8, 1), (8, 3, -1)])
def test_tracking_worst_after_the_first_edge(worst, other, sign):
    errors = np.full(len(switch_stress.LEVELS), 0.4e-3)
    errors[0] = 1.0
    errors[worst] = sign * 2.0e-3
    errors[other] = -sign * 1.5e-3
    measured = switch_stress.tracking_errors(tracking_waves(errors), 1.8)
    assert measured.size == len(switch_stress.LEVELS) - 1
    assert measured == pytest.approx(errors[1:], abs=1e-9)
    assert np.max(np.abs(measured)) == pytest.approx(2.0e-3)


def test_tracking_reads_a_stale_sample():
    errors = np.zeros(len(switch_stress.LEVELS))
    errors[5] = -0.6
    measured = switch_stress.tracking_errors(tracking_waves(errors), 1.8)
    assert np.max(np.abs(measured)) == pytest.approx(0.6)


def test_tracking_needs_every_edge():
    with pytest.raises(switch_stress.MeasureError):
        switch_stress.tracking_errors(tracking_waves(np.zeros(len(switch_stress.LEVELS) - 1),
                                                     edges=len(switch_stress.LEVELS) - 1), 1.8)
    data = tracking_waves(np.zeros(len(switch_stress.LEVELS)))
    del data["v(topn)"]
    with pytest.raises(switch_stress.rawfile.RawError):
        switch_stress.tracking_errors(data, 1.8)
