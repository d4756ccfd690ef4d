"""onilck.ngspice.cell_files: outside signoff each cell is simulated from the file signoff simulates."""

from pathlib import Path

import pytest

from onilck import ngspice
from onilck.ngspice import ROOT, SimulationFailed


def config(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "cfg.toml"
    path.write_text(text)
    return path


def test_a_drawn_cell_comes_from_its_extracted_netlist_the_others_from_circuits(tmp_path):
    built = tmp_path / "bank_extracted.spice"
    built.write_text(".subckt bank_inj a b\n.ends\n")
    cfg = config(tmp_path, f'[[cell]]\nname = "bank_inj"\nextracted = "{built}"\n')
    files = ngspice.cell_files(["coil", "bank_inj", "varactor"], cfg)
    assert files == [ROOT / "circuits" / "coil.sp", built, ROOT / "circuits" / "varactor.sp"]


def test_a_cell_without_an_extracted_key_stays_its_schematic(tmp_path):
    cfg = config(tmp_path, '[[cell]]\nname = "bank_inj"\nlayout = "x.gds"\n')
    assert ngspice.cell_files(["bank_inj"], cfg) == [ROOT / "circuits" / "bank_inj.sp"]


def test_a_missing_extracted_netlist_fails(tmp_path):
    cfg = config(tmp_path, f'[[cell]]\nname = "bank_inj"\nextracted = "{tmp_path / "none.spice"}"\n')
    with pytest.raises(SimulationFailed, match="bank_inj"):
        ngspice.cell_files(["bank_inj"], cfg)


def test_a_garbled_or_missing_configuration_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        ngspice.cell_files(["coil"], config(tmp_path, "[[cell]\nname = 1"))
    with pytest.raises(SimulationFailed):
        ngspice.cell_files(["coil"], tmp_path / "absent.toml")


def test_the_project_configuration_names_the_drawn_bank():
    files = ngspice.cell_files()
    assert files[ngspice.CELLS.index("bank_inj")] == ROOT / "build" / "layout" / "bank_inj_merged.spice"
    assert files[ngspice.CELLS.index("osc_core")] == ROOT / "circuits" / "osc_core.sp"
