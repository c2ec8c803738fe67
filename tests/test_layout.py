# ------------------------------------------------------------------
# test_layout.py   the encoder's GDS: labels, and a failing script
# ------------------------------------------------------------------
import re
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
METALS = {68, 69, 70, 71}   # sky130 metal1 ... metal4
LABEL = 5


# ---- a GDS reader for the top cell's texts ------------------------------------------------------------

def records(data):
    at = 0
    while at + 4 <= len(data):
        length, kind = struct.unpack(">HH", data[at:at + 4])
        if length < 4:
            raise ValueError(f"GDS record of length {length} at byte {at}")
        yield kind >> 8, data[at + 4:at + length]
        at += length


def texts(gds, cell):
    """{text: (layer, texttype)} of the texts that cell itself holds."""
    found, name, layer, kind, inside = {}, None, None, None, False
    for record, body in records(Path(gds).read_bytes()):
        if record == 0x06:                       # STRNAME
            name = body.rstrip(b"\0").decode()
        elif record == 0x07:                     # ENDSTR
            name = None
        elif record == 0x0C:                     # TEXT
            inside, layer, kind = True, None, None
        elif inside and record == 0x0D:          # LAYER
            layer = struct.unpack(">h", body)[0]
        elif inside and record == 0x16:          # TEXTTYPE
            kind = struct.unpack(">h", body)[0]
        elif inside and record == 0x19:          # STRING
            if name == cell:
                found[body.rstrip(b"\0").decode()] = (layer, kind)
        elif record == 0x11:                     # ENDEL
            inside = False
    return found


def test_reader_finds_a_text_and_refuses_a_garbled_file(tmp_path):
    def rec(kind, body=b""):
        return struct.pack(">HH", 4 + len(body), kind << 8) + body
    data = (rec(0x06, b"top\0") + rec(0x0C) + rec(0x0D, struct.pack(">h", 69)) + rec(0x16, struct.pack(">h", 5))
            + rec(0x19, b"gb0\0") + rec(0x11) + rec(0x07) + rec(0x06, b"sub") + rec(0x0C)
            + rec(0x0D, struct.pack(">h", 68)) + rec(0x16, struct.pack(">h", 5)) + rec(0x19, b"inner\0") + rec(0x11))
    (tmp_path / "a.gds").write_bytes(data)
    assert texts(tmp_path / "a.gds", "top") == {"gb0": (69, 5)}
    (tmp_path / "b.gds").write_bytes(b"\0\2\0\0")
    with pytest.raises(ValueError, match="length 2"):
        texts(tmp_path / "b.gds", "top")


# ---- the built layout ---------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """The layout as `make layout` builds it, in a copy of the project."""
    copy = tmp_path_factory.mktemp("project")
    for part in ("Makefile", "layout"):
        source = ROOT / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, copy / part)
    done = subprocess.run(["make", "-s", "layout"], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "build" / "layout" / "encoder.gds"


def ports():
    symbol = (ROOT / "xschem" / "encoder.sym").read_text()
    return re.findall(r"\{name=(\w+) dir=", symbol)


def test_every_port_has_a_label_on_metal_in_the_top_cell(gds):
    found = texts(gds, "encoder")
    assert len(ports()) == 37
    for port in ports():
        assert port in found, f"port {port} has no label in the top cell"
        layer, kind = found[port]
        assert layer in METALS and kind == LABEL, f"port {port} is labelled on {layer}/{kind}"


def test_the_nets_the_encoder_bench_probes_are_labelled(gds):
    probed = set()
    for bench in ("encoder.sp",):
        deck = (ROOT / "benches" / bench).read_text()
        probed |= {name.replace(".", "_") for name in re.findall(r"v\(xenc\.([\w.]+)\)", deck)}
    assert {"phi_and", "phi_or", "row10", "c1", "xgen_r1"} <= probed
    found = texts(gds, "encoder")
    assert probed - set(found) == set()


def test_a_failing_script_fails_the_make_target(tmp_path):
    for part in ("Makefile", "layout"):
        source = ROOT / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, tmp_path / part)
    script = tmp_path / "layout" / "encoder.tcl"
    script.write_text(script.read_text().replace("edit enc_or\n", "edit enc_or\nrect m1 0 0 3 3\n", 1))
    done = subprocess.run(["make", "-s", "layout"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "Magic did not finish" in done.stdout + done.stderr
    assert not (tmp_path / "build" / "layout" / "encoder.gds").exists()


def test_the_encoders_size_is_quoted_alike_everywhere(gds):
    log = (gds.parent / "encoder.log").read_text()
    match = re.search(r"wrote \S+, ([\d.]+) um x ([\d.]+) um", log)
    assert match, "the layout log gives no size"
    width, height = (f"{float(v):.1f}" for v in match.groups())
    assert f"{width} x {height} um" in (ROOT / "netlist" / "plaquant.spice").read_text()
    for doc in ("README.md", "doc/datasheet.md"):
        assert f"{width} × {height} µm" in (ROOT / doc).read_text(), f"{doc} does not give {width} x {height} um"


def test_a_fresh_clone_builds_the_layout_that_the_demo_simulates(tmp_path):
    for part in ("Makefile", "layout", "xschem", "plaquant", "netlist"):
        source = ROOT / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, tmp_path / part)
    done = subprocess.run(["make", "-n", "demo"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    commands = done.stdout
    assert "layout/encoder.tcl" in commands and "signoff sim signoff/plaquant.toml sine" in commands
    assert commands.index("layout/encoder.tcl") < commands.index("signoff sim")
