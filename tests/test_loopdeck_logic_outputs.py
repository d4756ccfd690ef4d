"""The loop deck drives every logic output into the analog through the same kit resistor (about
500 ohm, a standard cell's output resistance): the bank bits too, now that bank_inj drives its
switches' gates from inverters of its own (notes/loop-bank-gate-drive.md)."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck import loopdeck  # noqa: E402
from onilck.ngspice import Run  # noqa: E402

OUTPUTS = ([f"d{b}" for b in range(7)] + [f"bank{b}" for b in range(6)] + [f"z{b}" for b in range(5)]
           + ["inj_en", "kick_en", "inj_hold", "div_rst", "pol"])


@pytest.mark.skipif(not loopdeck.VVP.is_file(), reason="the co-simulation build is missing (make cosim)")
def test_every_logic_output_goes_through_the_resistor(tmp_path):
    run = Run("typical", Path("typical.spice"), None, tmp_path, 1.2, 27.0)
    text = loopdeck.body(run, loopdeck.Codes(bank=35, dac=98, ztrim=16), cycles=2, ic={}, t_ref0=1e-9)
    for n in OUTPUTS:
        assert re.search(rf"(?m)^xr_{n} l_{n} {n} 0 rppd w=1u l=2u$", text), n
        assert not re.search(rf"(?m)^v\S* l_{n} {n} ", text), n


@pytest.mark.skipif(not loopdeck.VVP.is_file(), reason="the co-simulation build is missing (make cosim)")
def test_pol_preset_reaches_its_bridge_and_the_logic(tmp_path):
    run = Run("typical", Path("typical.spice"), None, tmp_path, 1.2, 27.0)
    for pol in (0, 1):
        text = loopdeck.body(run, loopdeck.Codes(bank=35, dac=98, ztrim=16, pol=pol), cycles=2, ic={}, t_ref0=1e-9)
        assert re.search(rf"(?m)^aout_pol \[qpol\] \[l_pol\] dbr{pol}$", text)
        assert f'"+pol={pol}"' in text
        assert re.search(r"(?m)^xtop .* div_rst pol div$", text)
