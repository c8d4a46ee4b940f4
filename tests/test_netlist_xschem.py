import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist_xschem.sh"


def netlist(schematic, out):
    return subprocess.run(["bash", str(SCRIPT), str(schematic), str(out)], capture_output=True, text=True)


def drawn_copy(tmp_path, extra=""):
    # the copy lies beside the project's symbols, so it finds them as the drawn cell does
    folder = tmp_path / "xschem"
    shutil.copytree(ROOT / "xschem", folder)
    schematic = folder / "olistep_clkbuf.sch"
    schematic.write_text(schematic.read_text() + extra)
    return schematic


def test_drawn_cell_netlists_as_built(tmp_path):
    result = netlist(drawn_copy(tmp_path), tmp_path / "out")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "olistep_clkbuf.spice").read_text()
    assert ".subckt olistep_clkbuf " in text


def test_shorted_label_fails(tmp_path):
    # a VSS label dropped on the pin of net N1
    line = next(line for line in (ROOT / "xschem" / "olistep_clkbuf.sch").read_text().splitlines()
                if line.startswith("C {devices/lab_pin.sym}") and "lab=N1}" in line)
    short = line.replace("lab=N1}", "lab=VSS}").replace("name=l", "name=lshort")
    result = netlist(drawn_copy(tmp_path, short + "\n"), tmp_path / "out")
    assert result.returncode != 0
    assert "shorted" in result.stderr


def test_missing_schematic_fails(tmp_path):
    result = netlist(tmp_path / "absent.sch", tmp_path / "out")
    assert result.returncode != 0
