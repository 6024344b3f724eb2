"""The macro's LEF abstract read back with OpenROAD, against the schematic's ports and the GDS."""
import os
import pathlib
import re
import subprocess

import pytest

from lnameas.netlist import ports

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "lef" / "lna_top.lef"
GDS = ROOT / "build" / "gds" / "lna_top.gds"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# direction and use of every port, as in the README's ports table
EXPECTED = {
    "g_p": ("INPUT", "ANALOG"), "g_n": ("INPUT", "ANALOG"),
    "s_p": ("INOUT", "ANALOG"), "s_n": ("INOUT", "ANALOG"),
    "x_p": ("INOUT", "ANALOG"), "x_n": ("INOUT", "ANALOG"),
    "out_p": ("OUTPUT", "ANALOG"), "out_n": ("OUTPUT", "ANALOG"),
    "b0": ("INPUT", "SIGNAL"), "b1": ("INPUT", "SIGNAL"), "b2": ("INPUT", "SIGNAL"),
    "b3": ("INPUT", "SIGNAL"), "b4": ("INPUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"), "ibias": ("INPUT", "ANALOG"),
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
}

READ = """read_lef {tech}
read_lef {lef}
foreach lib [[ord::get_db] getLibs] {{
  set master [$lib findMaster lna_top]
  if {{$master eq "NULL"}} continue
  set dbu [$lib getDbUnitsPerMicron]
  puts "size [expr {{double([$master getWidth]) / $dbu}}] [expr {{double([$master getHeight]) / $dbu}}]"
  foreach term [$master getMTerms] {{ puts "pin [$term getName] [$term getIoType] [$term getSigType]" }}
}}
"""

GDS_SIZE = """import sys
import klayout.db
layout = klayout.db.Layout()
layout.read(sys.argv[1])
box = layout.cell("lna_top").dbbox()
print(box.width(), box.height())
"""


def read_abstract(lef, folder):
    """Size in um and {pin: (direction, use)} of lna_top as OpenROAD reads the kit's technology LEF and then lef."""
    if not lef.is_file():
        raise FileNotFoundError(f"{lef} is missing (make abstract writes it)")
    script = folder / "read.tcl"
    script.write_text(READ.format(tech=TECH_LEF, lef=lef))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=300, cwd=folder)
    sizes = re.findall(r"^size (\S+) (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(sizes) != 1:
        raise RuntimeError(f"OpenROAD found no single lna_top in {lef}:\n{result.stdout}{result.stderr}")
    pins = {name: (direction, use) for name, direction, use in re.findall(r"^pin (\S+) (\S+) (\S+)$", result.stdout, re.M)}
    return tuple(float(value) for value in sizes[0]), pins


def stated(lef):
    """Pins that state both DIRECTION and USE in the LEF text; OpenROAD takes a silent pin as INPUT SIGNAL."""
    found = set()
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", lef.read_text(), re.M | re.S):
        if re.search(r"^\s*DIRECTION \w+ ;", body, re.M) and re.search(r"^\s*USE \w+ ;", body, re.M):
            found.add(name)
    return found


def mismatches(lef, folder):
    """Every way in which the abstract's pins differ from the schematic's ports and their expected classes."""
    _, pins = read_abstract(lef, folder)
    wanted = ports((ROOT / "cells" / "lna_top.spice").read_text(), "lna_top")
    found = []
    for port in wanted:
        if port not in pins:
            found.append(f"{port}: no pin")
        elif pins[port] != EXPECTED[port]:
            found.append(f"{port}: {' '.join(pins[port])}, not {' '.join(EXPECTED[port])}")
        elif port not in stated(lef):
            found.append(f"{port}: DIRECTION or USE left to the reader's default")
    found += [f"{pin}: not a port of the schematic" for pin in pins if pin not in wanted]
    return found


def gds_size(gds):
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing (make layout writes it)")
    result = subprocess.run([PYTHON_EXE, "-c", GDS_SIZE, str(gds)], capture_output=True, text=True, timeout=120, check=True)
    return tuple(float(value) for value in result.stdout.split())


def test_every_port_is_a_pin_with_its_direction_and_use(tmp_path):
    assert set(EXPECTED) == set(ports((ROOT / "cells" / "lna_top.spice").read_text(), "lna_top"))
    assert mismatches(LEF, tmp_path) == []


def test_size_equals_the_gds_boundary(tmp_path):
    size, _ = read_abstract(LEF, tmp_path)
    assert size == pytest.approx(gds_size(GDS), abs=0.001)


def test_wrong_direction_fails(tmp_path):
    text = LEF.read_text()
    wrong = re.sub(r"(PIN g_n\n\s*DIRECTION) INPUT", r"\1 OUTPUT", text)
    assert wrong != text
    (tmp_path / "wrong.lef").write_text(wrong)
    assert mismatches(tmp_path / "wrong.lef", tmp_path) == ["g_n: OUTPUT ANALOG, not INPUT ANALOG"]


def test_silent_direction_fails(tmp_path):
    text = LEF.read_text()
    silent = re.sub(r"(PIN b2\n)\s*DIRECTION INPUT ;\n", r"\1", text)
    assert silent != text
    (tmp_path / "silent.lef").write_text(silent)
    assert mismatches(tmp_path / "silent.lef", tmp_path) == ["b2: DIRECTION or USE left to the reader's default"]


def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_abstract(tmp_path / "absent.lef", tmp_path)
    with pytest.raises(FileNotFoundError):
        gds_size(tmp_path / "absent.gds")
