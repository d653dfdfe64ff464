# ======================================================================
# test_devices.py  device primitives
# ======================================================================

import pytest

from gucap import devices
from gucap.devices import Layout, contact_column, gate_contact, mosfet


def test_two_finger_nfet():
    layout = Layout("case")
    device = mosfet(layout, "nfet_01v8", 0.135, 0.235, 0.55, [1.0, 1.0])
    assert device.fingers == 2
    assert device.width == pytest.approx(0.55)
    assert [g[1] - g[0] for g in device.gates] == pytest.approx([1.0, 1.0])
    assert len(device.regions) == 3
    assert [len(c) for c in device.contacts] == [1, 1, 1]
    assert len(layout.boxes("poly")) == 2
    assert len(layout.boxes("diff")) == 1
    diff = layout.boxes("diff")[0]
    assert diff[3] - diff[1] == pytest.approx(0.55)


def test_pfet_contacts_follow_width():
    layout = Layout("case")
    device = mosfet(layout, "pfet_01v8_hvt", 0.135, 1.615, 0.87, [0.5, 0.2, 0.5])
    assert device.fingers == 3
    assert [len(c) for c in device.contacts] == [2, 2, 2, 2]


def test_terminals_alternate_with_gates():
    layout = Layout("case")
    device = mosfet(layout, "nfet_01v8", 0.0, 0.0, 0.6, [0.3, 0.4])
    edges = [device.regions[0], device.gates[0], device.regions[1], device.gates[1], device.regions[2]]
    for left, right in zip(edges, edges[1:]):
        assert left[1] == pytest.approx(right[0])


def test_narrow_drain_wire():
    layout = Layout("case")
    device = mosfet(layout, "nfet_01v8", 0.0, 0.0, 0.6, [0.5, 0.5], narrow=(1,))
    wire = device.wires[1]
    assert wire[2] - wire[0] == pytest.approx(0.17)
    assert device.wires[0][2] - device.wires[0][0] == pytest.approx(0.33)


def test_unknown_device_and_short_gate():
    with pytest.raises(ValueError, match="unknown device"):
        mosfet(Layout("case"), "nfet_05v0", 0, 0, 0.5, [0.5])
    with pytest.raises(ValueError, match="poly.1a"):
        mosfet(Layout("case"), "nfet_01v8", 0, 0, 0.5, [0.149])


def test_contact_column_counts():
    layout = Layout("case")
    assert len(contact_column(layout, "licon1", 0, 0, 0.17)) == 1
    assert len(contact_column(layout, "licon1", 1, 0, 0.51)) == 2
    assert len(contact_column(layout, "licon1", 2, 0, 0.509)) == 1
    with pytest.raises(ValueError, match="no room"):
        contact_column(layout, "licon1", 3, 0, 0.169)


def test_gate_contact():
    layout = Layout("case")
    contact = gate_contact(layout, 0.0, 0.27, 1.11, "top", 0.915)
    assert contact.cut[3] - contact.cut[1] == pytest.approx(0.17)
    assert contact.poly[1] == pytest.approx(0.915)
    assert contact.pad[0] == pytest.approx(contact.cut[0] - 0.08)
    with pytest.raises(ValueError, match="too narrow"):
        gate_contact(layout, 0.0, 0.26, 1.11, "top", 0.915)


def test_rails_and_pins():
    layout = Layout("case")
    devices.rails(layout, 1.38)
    assert len(layout.boxes("met1")) == 2
    assert len(layout.boxes("mcon")) == 6
    assert {label[1] for label in layout.labels} == {"VPWR", "VGND", "VPB", "VNB"}


def test_stem_contact():
    layout = Layout("case")
    pad = devices.stem_contact(layout, (0.4, 0.75), 1.11)
    cut = layout.boxes("licon1")[0]
    assert (cut[0] + cut[2]) / 2 == pytest.approx(0.575)
    assert pad[2] - pad[0] == pytest.approx(0.33)
    with pytest.raises(ValueError, match="too short"):
        devices.stem_contact(layout, (0.4, 0.665), 1.11)


def test_mcon_column_pitch():
    layout = Layout("case")
    cuts = contact_column(layout, "mcon", 0.0, 0.0, 0.53)
    assert len(cuts) == 2
    assert cuts[1][1] - cuts[0][3] == pytest.approx(0.19)


def test_regions_and_columns_override():
    layout = Layout("case")
    device = mosfet(layout, "pfet_01v8", 0, 0, 0.875, [0.3, 0.3], regions=[0.265, 0.34, 0.265],
                    columns={1: (0.65, -0.5, 0.8)})
    assert device.regions[1] == (0.565, 0.905)
    cuts = device.contacts[1]
    assert (cuts[0][0] + cuts[0][2]) / 2 == pytest.approx(0.65)
    assert len(cuts) == 4
    assert cuts[0][1] >= -0.5 and cuts[-1][3] <= 0.8
    with pytest.raises(ValueError, match="3 regions for 1 gates"):
        mosfet(Layout("case"), "pfet_01v8", 0, 0, 0.875, [0.3], regions=[0.265, 0.34, 0.265])
