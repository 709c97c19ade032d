# ==============================================================================
# test_devices.py                 Magic device drawing and read-back
# ==============================================================================

import subprocess

import klayout.db as db
import pytest

from cellsynth import devices
from cellsynth.devices import DeviceError, DeviceSpec, draw_devices

RULES = {
    "gate_to_diffcont": 0.19,
    "contact_size":     0.16,
    "diff_surround":    0.07,
    "poly_surround":    0.07,
    "gate_extension":   0.18,
    "diff_spacing":     0.21,
    "poly_spacing":     0.18,
    "metal_surround":   0.05,
    "diff_poly_space":  0.07,
    "diff_gate_space":  0.07,
    "metal_spacing":    0.18,
    "gate_to_polycont": 0.22,
}

TH22 = [
    DeviceSpec("nmos", 0.74, 0.13),
    DeviceSpec("nmos", 0.30, 0.13),
    DeviceSpec("pmos", 1.12, 0.13),
    DeviceSpec("pmos", 0.30, 0.13),
]
CONTACTS = {0.74: 2, 0.30: 1, 1.12: 3}


def close(a, b):
    return abs(a - b) < 1e-6


@pytest.fixture(scope="module")
def th22(tmp_path_factory):
    return draw_devices(TH22, RULES, tmp_path_factory.mktemp("th22"))


def fake_magic(tmp_path, body):
    path = tmp_path / "fake_magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


# --- real Magic ---------------------------------------------------------------

def test_th22_set_in_one_run(tmp_path, monkeypatch):
    calls = []
    run = subprocess.run
    monkeypatch.setattr(devices.subprocess, "run",
                        lambda *args, **kwargs: calls.append(args) or run(*args, **kwargs))
    result = draw_devices(TH22 + TH22[:1], RULES, tmp_path)

    assert len(calls) == 1
    assert list(result) == TH22
    assert (tmp_path / "magic.log").is_file()
    layout = db.Layout()
    layout.read(str(tmp_path / "devices.gds"))
    written = {(layout.get_info(index).layer, layout.get_info(index).datatype)
               for index in layout.layer_indexes()}
    assert written == {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)}


def test_th22_geometry(th22):
    for spec, geometry in th22.items():
        half_l, half_w = spec.l / 2, spec.w / 2
        reach = half_l + RULES["gate_to_diffcont"]
        assert geometry.gate == db.DBox(-half_l, -half_w, half_l, half_w)
        assert close(geometry.left_contact_x, -reach)
        assert close(geometry.right_contact_x, reach)
        assert close(geometry.activ.bottom, -half_w) and close(geometry.activ.top, half_w)
        assert close(geometry.activ.right, reach + 0.08 + RULES["diff_surround"])
        assert geometry.other_layers == []
        assert ("NWell" in geometry.shapes) == (spec.kind == "pmos")

        poly, = geometry.shapes["GatPoly"]
        assert close(poly.top, half_w + RULES["gate_extension"])

        for side, column in geometry.contacts.items():
            assert len(column) == CONTACTS[spec.w]
            centre = geometry.left_contact_x if side == "left" else geometry.right_contact_x
            for cut in column:
                assert close(cut.width(), 0.16) and close(cut.height(), 0.16)
                assert close(cut.center().x, centre)
                assert any(cut.inside(metal) for metal in geometry.shapes["Metal1"])


def test_gate_to_diffcont_moves_columns(th22, tmp_path):
    raised = draw_devices(TH22, {**RULES, "gate_to_diffcont": 0.29}, tmp_path)
    for spec in TH22:
        assert close(raised[spec].left_contact_x, th22[spec].left_contact_x - 0.1)
        assert close(raised[spec].right_contact_x, th22[spec].right_contact_x + 0.1)


def test_narrow_device_is_dogbone(tmp_path):
    narrow = DeviceSpec("nmos", 0.22, 0.13)
    geometry = draw_devices([narrow], RULES, tmp_path)[narrow]

    activ, = geometry.shapes["Activ"]
    assert isinstance(activ, db.DPolygon)
    assert close(geometry.activ.height(), 0.30)
    pad = RULES["diff_poly_space"] + 0.08 + RULES["diff_surround"]
    assert close(geometry.right_contact_x, 0.065 + pad)


def test_smallest_width_drawn(tmp_path):
    smallest = DeviceSpec("nmos", 0.15, 0.13)
    geometry = draw_devices([smallest], RULES, tmp_path)[smallest]
    assert close(geometry.gate.height(), 0.15)


def test_magic_failing_inside_script(tmp_path, monkeypatch):
    monkeypatch.setitem(devices.KINDS, "nmos", ("sg13g2::nokit_nmos_draw", "sg13g2::sg13_lv_nmos_defaults"))
    (tmp_path / "devices.gds").write_bytes(b"stale")
    with pytest.raises(DeviceError, match="exited with status 2"):
        draw_devices(TH22[:1], RULES, tmp_path)
    assert not (tmp_path / "devices.gds").exists()


# --- refused requests ---------------------------------------------------------

def test_missing_magic(tmp_path):
    with pytest.raises(DeviceError, match="Magic not found"):
        draw_devices(TH22, RULES, tmp_path, magic="/nonexistent/magic")


def test_missing_kit(tmp_path):
    with pytest.raises(DeviceError, match="startup file not found"):
        draw_devices(TH22, RULES, tmp_path, pdk_root=tmp_path / "nokit")


@pytest.mark.parametrize("key, value", [
    ("contact_size", -0.16),
    ("contact_size", 0.0),
    ("gate_extension", "0.18"),
    ("gate_extension", float("nan")),
    ("contact_width", 0.16),
])
def test_bad_override(tmp_path, key, value):
    with pytest.raises(ValueError, match="rule"):
        draw_devices(TH22, {**RULES, key: value}, tmp_path)


@pytest.mark.parametrize("spec, message", [
    (DeviceSpec("nokit", 0.74, 0.13), "unknown device kind"),
    (DeviceSpec("nmos", 0.149, 0.13), "width below"),
    (DeviceSpec("pmos", 0.74, 0.129), "length below"),
    (DeviceSpec("nmos", -0.74, 0.13), "positive"),
])
def test_bad_device(tmp_path, spec, message):
    with pytest.raises(ValueError, match=message):
        draw_devices([spec], RULES, tmp_path)


def test_no_devices(tmp_path):
    with pytest.raises(ValueError, match="no devices"):
        draw_devices([], RULES, tmp_path)


# --- Magic misbehaving --------------------------------------------------------

def test_magic_exit_status(tmp_path):
    magic = fake_magic(tmp_path, "echo 'cellsynth: devices written'; exit 1")
    with pytest.raises(DeviceError, match="status 1"):
        draw_devices(TH22, RULES, tmp_path, magic=magic)


def test_magic_prints_error(tmp_path):
    magic = fake_magic(tmp_path, "echo 'Error parsing devices.tcl' >&2; echo 'cellsynth: devices written'")
    with pytest.raises(DeviceError, match="printed errors"):
        draw_devices(TH22, RULES, tmp_path, magic=magic)


def test_magic_stops_early(tmp_path):
    magic = fake_magic(tmp_path, "exit 0")
    with pytest.raises(DeviceError, match="stopped before the end"):
        draw_devices(TH22, RULES, tmp_path, magic=magic)


def test_magic_writes_no_gds(tmp_path):
    magic = fake_magic(tmp_path, "echo 'cellsynth: devices written'")
    with pytest.raises(DeviceError, match="wrote no GDS"):
        draw_devices(TH22, RULES, tmp_path, magic=magic)


def test_device_missing_from_gds(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "other.gds"))
    magic = fake_magic(tmp_path, "cp other.gds devices.gds; echo 'cellsynth: devices written'")
    with pytest.raises(DeviceError, match="nmos_w740_l130 missing from the GDS"):
        draw_devices(TH22, RULES, tmp_path, magic=magic)


def test_magic_time_out(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "TIMEOUT", 1.0)
    magic = fake_magic(tmp_path, "exec sleep 5")
    with pytest.raises(DeviceError, match="timed out"):
        draw_devices(TH22, RULES, tmp_path, magic=magic)
