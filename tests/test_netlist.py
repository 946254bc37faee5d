"""Netlist search tests"""

import pathlib

import pytest

from anotau.netlist import Hbt, hbts, sinks, subcircuits

CASES = pathlib.Path(__file__).parent / "cases"


def channel(name):
    return (CASES / name).read_text()


# Hierarchy

def test_sinks_found_through_the_hierarchy():
    devices = hbts(channel("channel_hierarchical.spice"))
    found = sinks(devices, "drive")
    assert [device.path for device in found] == ["xinput.x4", "xinput.x5"]
    assert all(device.base == "xinput.tap" for device in found)


def test_output_sinks_and_reference():
    devices = hbts(channel("channel_hierarchical.spice"))
    assert [device.path for device in sinks(devices, "out")] == ["xoutput.x4", "xoutput.x5"]
    assert [device.path for device in sinks(devices, "iref")] == ["xbias.xqr"]


def test_followers_are_not_sinks():
    devices = hbts(channel("channel_hierarchical.spice"))
    followers = [device for device in devices if device.collector == "vdd"]
    assert [device.emitter for device in followers] == ["drive", "out"]
    assert not set(followers) & set(sinks(devices, "drive") + sinks(devices, "out"))


def test_probe_names_the_kit_device():
    device = Hbt("xinput.x4", "drive", "xinput.tap", "vss")
    assert device.probe("xdut", "vbe") == "@q.xdut.xinput.x4.qnpn13g2[vbe]"


# Flat extraction

def test_sinks_in_a_flat_netlist():
    devices = hbts(channel("channel_flat.spice"))
    assert [device.path for device in sinks(devices, "drive")] == ["x1", "x2"]
    assert [device.path for device in sinks(devices, "out")] == ["x5"]


# Missing or garbled input

def test_renamed_net_fails():
    devices = hbts(channel("channel_flat.spice"))
    with pytest.raises(ValueError, match="collector on core"):
        sinks(devices, "core")


def test_missing_top_fails():
    with pytest.raises(ValueError, match="no subcircuit macro"):
        hbts(channel("channel_hierarchical.spice"), top="macro")


def test_unclosed_subcircuit_fails():
    text = channel("channel_flat.spice").replace(".ends anotau", "")
    with pytest.raises(ValueError, match="not closed"):
        subcircuits(text)


def test_wrong_port_count_fails():
    text = channel("channel_hierarchical.spice").replace("Xinput vdd vss in drive vt follower",
                                                         "Xinput vdd vss in drive follower")
    with pytest.raises(ValueError, match="gives 4 nets to follower"):
        hbts(text)


def test_twice_defined_subcircuit_fails():
    text = channel("channel_hierarchical.spice")
    with pytest.raises(ValueError, match="defined twice"):
        subcircuits(text + text)
