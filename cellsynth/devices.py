# ==============================================================================
# devices.py                      MOS devices drawn by Magic, read back
# ==============================================================================

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class DeviceError(RuntimeError):
    """Magic could not draw the devices, or drew them wrongly."""


# --- kit and generator constants ----------------------------------------------

KINDS = {
    "nmos": ("sg13g2::sg13_lv_nmos_draw", "sg13g2::sg13_lv_nmos_defaults"),
    "pmos": ("sg13g2::sg13_lv_pmos_draw", "sg13g2::sg13_lv_pmos_defaults"),
}

# Smallest sizes the kit's lv MOS generators accept (lmin, wmin)
MIN_LENGTH = 0.13
MIN_WIDTH  = 0.15

RULE_KEYS = frozenset({
    "gate_to_diffcont", "contact_size", "diff_surround", "poly_surround",
    "gate_extension", "diff_spacing", "poly_spacing", "metal_surround",
    "diff_poly_space", "diff_gate_space", "metal_spacing", "gate_to_polycont",
    "diff_extension", "sub_surround",
})

# Gate contacts, vias, guard and gate rings are switched off because the
# synthesiser wires gates itself and keeps Metal2 free.
DRAW_PARAMETERS = {
    "nf":         1,
    "m":          1,
    "guard":      0,
    "gate_ring":  0,
    "topc":       0,
    "botc":       0,
    "viasrc":     0,
    "viadrn":     0,
    "viagate":    0,
    "diffcov":    100,
    "ccols":      1,
    "full_metal": 1,
    "doports":    0,
}

LAYER_NAMES = {
    (1, 0):  "Activ",
    (5, 0):  "GatPoly",
    (6, 0):  "Cont",
    (7, 0):  "nSD",
    (8, 0):  "Metal1",
    (10, 0): "Metal2",
    (14, 0): "pSD",
    (19, 0): "Via1",
    (31, 0): "NWell",
    (44, 0): "ThickGateOx",
}
EXPECTED_LAYERS  = frozenset({"Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"})
FORBIDDEN_LAYERS = ("Via1", "Metal2")

TOP_CELL      = "cellsynth_devices"
SCRIPT_NAME   = "devices.tcl"
GDS_NAME      = "devices.gds"
LOG_NAME      = "magic.log"
DONE_MARK     = "cellsynth: devices written"
TIMEOUT       = 60.0


# --- data ---------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceSpec:
    kind: str
    w:    float
    l:    float

    @property
    def cell_name(self) -> str:
        return f"{self.kind}_w{round(self.w * 1000)}_l{round(self.l * 1000)}"


@dataclass
class DeviceGeometry:
    spec:            DeviceSpec
    shapes:          dict[str, list]
    gate:            db.DBox
    left_contact_x:  float
    right_contact_x: float
    activ:           db.DBox
    contacts:        dict[str, list[db.DBox]]
    other_layers:    list[str] = field(default_factory=list)

    @property
    def activ_y(self) -> tuple[float, float]:
        return (self.activ.bottom, self.activ.top)


# --- checking the request -----------------------------------------------------

def _check_number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def _check_specs(specs) -> list[DeviceSpec]:
    unique = list(dict.fromkeys(specs))
    if not unique:
        raise ValueError("no devices to draw")
    names = {}
    for spec in unique:
        if not isinstance(spec, DeviceSpec):
            raise ValueError(f"not a DeviceSpec: {spec!r}")
        if spec.kind not in KINDS:
            raise ValueError(f"unknown device kind {spec.kind!r} (expected one of {sorted(KINDS)})")
        width  = _check_number(f"{spec.kind} width", spec.w)
        length = _check_number(f"{spec.kind} length", spec.l)
        if width < MIN_WIDTH - 1e-9:
            raise ValueError(f"{spec}: width below the generator minimum {MIN_WIDTH} um")
        if length < MIN_LENGTH - 1e-9:
            raise ValueError(f"{spec}: length below the generator minimum {MIN_LENGTH} um")
        other = names.setdefault(spec.cell_name, spec)
        if other is not spec:
            raise ValueError(f"{spec} and {other} differ by less than 1 nm")
    return unique


def _check_overrides(overrides: dict) -> dict[str, float]:
    checked = {}
    for key, value in overrides.items():
        if key not in RULE_KEYS:
            raise ValueError(f"unknown Magic rule {key!r} (expected one of {sorted(RULE_KEYS)})")
        checked[key] = _check_number(f"rule {key}", value)
    return checked


# --- writing the Magic script -------------------------------------------------

def _tcl_number(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _tcl_dict(values: dict) -> str:
    return " ".join(f"{key} {_tcl_number(value) if isinstance(value, float) else value}"
                    for key, value in values.items())


def _tcl_path(path: Path) -> str:
    text = str(path)
    if any(character in text for character in "{}\\"):
        raise ValueError(f"work folder path not usable in a Tcl script: {text}")
    return "{" + text + "}"


def _script(specs: list[DeviceSpec], overrides: dict[str, float], gds: Path) -> str:
    lines = [
        "# " + "=" * 78,
        "# devices.tcl                     MOS devices drawn for the cell synthesiser",
        "# " + "=" * 78,
        "# Written by cellsynth.devices for one Magic batch run.",
        "",
        "proc cellsynth_draw {cell draw defaults parameters} {",
        "    cellname create $cell",
        "    load $cell",
        "    box values 0 0 0 0",
        "    $draw [dict merge [$defaults] $parameters]",
        "}",
        "",
        "if {[catch {",
    ]
    for spec in specs:
        draw, defaults = KINDS[spec.kind]
        parameters = {"w": spec.w, "l": spec.l, **DRAW_PARAMETERS, **overrides}
        lines.append(f"    cellsynth_draw {spec.cell_name} {draw} {defaults} {{{_tcl_dict(parameters)}}}")
    lines += ["", f"    cellname create {TOP_CELL}", f"    load {TOP_CELL}"]
    for index, spec in enumerate(specs):
        lines.append(f"    box values {index * 5}um 0 {index * 5}um 0")
        lines.append(f"    getcell {spec.cell_name}")
    lines += [
        f"    gds write {_tcl_path(gds)}",
        "} message]} {",
        '    puts stderr "cellsynth error: $message"',
        "    exit 2",
        "}",
        f'puts stdout "{DONE_MARK}"',
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


# --- running Magic ------------------------------------------------------------

def _magicrc(pdk_root: Path | None) -> Path:
    if pdk_root is None:
        if not os.environ.get("PDK_ROOT"):
            raise DeviceError("PDK_ROOT is not set, cannot find the ihp-sg13g2 magicrc")
        pdk_root = Path(os.environ["PDK_ROOT"])
    magicrc = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not magicrc.is_file():
        raise DeviceError(f"Magic startup file not found: {magicrc}")
    return magicrc


def _run_magic(magic: str, magicrc: Path, workdir: Path, script: Path, gds: Path) -> None:
    log = workdir / LOG_NAME
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]
    try:
        result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        log.write_text(f"cannot start {magic}: {error}\n")
        raise DeviceError(f"Magic not found: {magic}") from error
    except subprocess.TimeoutExpired as error:
        log.write_text(f"{_text(error.stdout)}\n--- stderr ---\n{_text(error.stderr)}")
        raise DeviceError(f"Magic timed out after {TIMEOUT:.0f} s, log in {log}") from error

    log.write_text(f"{result.stdout}\n--- stderr ---\n{result.stderr}")
    errors = [line for line in (result.stdout + "\n" + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0:
        raise DeviceError(f"Magic exited with status {result.returncode}, log in {log}: "
                          + "; ".join(errors[:3]))
    if errors:
        raise DeviceError(f"Magic printed errors, log in {log}: " + "; ".join(errors[:3]))
    if DONE_MARK not in result.stdout:
        raise DeviceError(f"Magic stopped before the end of {script.name}, log in {log}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise DeviceError(f"Magic wrote no GDS ({gds}), log in {log}")


def _text(output) -> str:
    if output is None:
        return ""
    return output.decode(errors="replace") if isinstance(output, bytes) else output


# --- reading the GDS back -----------------------------------------------------

def _layer_name(info: db.LayerInfo) -> str:
    return LAYER_NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")


def _shape(polygon: db.Polygon, dbu: float, shift: db.Vector):
    moved = polygon.moved(shift)
    if moved.is_box():
        return moved.bbox().to_dtype(dbu)
    return moved.to_dtype(dbu)


def _geometry(layout: db.Layout, spec: DeviceSpec) -> DeviceGeometry:
    cell = layout.cell(spec.cell_name)
    if cell is None:
        raise DeviceError(f"{spec}: cell {spec.cell_name} missing from the GDS")
    dbu = layout.dbu

    regions = {}
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[_layer_name(layout.get_info(index))] = region

    for name in FORBIDDEN_LAYERS:
        if name in regions:
            raise DeviceError(f"{spec}: Magic drew {name}, which must stay free")
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        if name not in regions:
            raise DeviceError(f"{spec}: no {name} in cell {spec.cell_name}")

    channel = regions["Activ"] & regions["GatPoly"]
    if channel.count() != 1 or not next(channel.each()).is_box():
        raise DeviceError(f"{spec}: expected one rectangular channel, found {channel.count()} shapes")
    gate = channel.bbox()
    length, width = gate.width() * dbu, gate.height() * dbu
    if abs(length - spec.l) > dbu / 2 or abs(width - spec.w) > dbu / 2:
        raise DeviceError(f"{spec}: Magic drew a channel of l={length:.3f} w={width:.3f} um")
    shift = db.Vector(-gate.center().x, -gate.center().y)

    shapes = {name: [_shape(polygon, dbu, shift) for polygon in region.each()]
              for name, region in regions.items()}

    cuts = [box for box in shapes["Cont"] if isinstance(box, db.DBox)]
    if len(cuts) != len(shapes["Cont"]):
        raise DeviceError(f"{spec}: a contact cut is not a rectangle")
    contacts = {
        "left":  sorted((box for box in cuts if box.center().x < 0), key=lambda box: box.bottom),
        "right": sorted((box for box in cuts if box.center().x > 0), key=lambda box: box.bottom),
    }
    centres = {}
    for side, column in contacts.items():
        if not column:
            raise DeviceError(f"{spec}: no {side} contact column")
        xs = {round(box.center().x / dbu) for box in column}
        if len(xs) != 1:
            raise DeviceError(f"{spec}: {side} contacts do not form one column")
        centres[side] = round(xs.pop() * dbu, 6)

    return DeviceGeometry(
        spec=spec,
        shapes=shapes,
        gate=gate.moved(shift).to_dtype(dbu),
        left_contact_x=centres["left"],
        right_contact_x=centres["right"],
        activ=regions["Activ"].bbox().moved(shift).to_dtype(dbu),
        contacts=contacts,
        other_layers=sorted(set(shapes) - EXPECTED_LAYERS),
    )


# --- entry point --------------------------------------------------------------

def draw_devices(specs, overrides: dict, workdir: Path, magic: str = "magic",
                 pdk_root: Path | None = None) -> dict[DeviceSpec, DeviceGeometry]:
    """Draw each distinct device with Magic and return its geometry around the gate."""
    specs     = _check_specs(specs)
    overrides = _check_overrides(overrides)
    magicrc   = _magicrc(pdk_root)

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / SCRIPT_NAME
    gds    = workdir / GDS_NAME

    # Remove the last run's GDS so that a failed run cannot pass on old data.
    gds.unlink(missing_ok=True)
    script.write_text(_script(specs, overrides, gds))
    _run_magic(magic, magicrc, workdir, script, gds)

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DeviceError(f"cannot read {gds}: {error}") from error
    return {spec: _geometry(layout, spec) for spec in specs}
