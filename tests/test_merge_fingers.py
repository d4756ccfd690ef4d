"""layout/merge_fingers.py: identical fingers become one device with m = N (and a finger drawn
source-for-drain joins them), fingers that differ only in junction sizes join with the m-weighted
mean sizes at each net, fingers of other sizes or nets stay apart, the other lines are kept, the
ports follow the schematic, and a garbled line fails."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402  (layout/merge_fingers.py)

P = "pre_layout=0"
EXTRACTED = f"""* test cell
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u {P}
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u {P}
X3 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u {P}
X4 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u {P}
X5 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u {P}
X6 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u {P}
X7 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u {P}
X8 a b b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u {P}
X9 a g b vss sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u {P}
X10 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u {P} m=3
X11 a b cap_cmim l=7u w=7u
Cw0 a b 1.5e-15
.ends
"""


def _devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "sg13_" in line]


def test_known_answer():
    merged, (fingers, devices) = merge_fingers.merge(EXTRACTED, ["g", "a", "b", "vss"])
    assert (fingers, devices) == (12, 5)
    # X1, X2, X3 (reversed), X10 (m=3) and the end fingers X4 and X5 (X5 drawn the other way
    # round): eight fingers of 2u between a and b, one device, with the m-weighted mean areas at
    # each net: at a 6 x 0.38p and 2 x 0.68p, at b 8 x 0.38p
    x1 = next(d for d in _devices(merged) if d[0] == "X1")
    assert x1[1:4] == ["a", "g", "b"] and x1[-1] == "m=8"
    sizes = {w.split("=")[0]: merge_fingers.number(w.split("=")[1]) for w in x1 if "=" in w}
    assert sizes["ad"] == pytest.approx((6 * 0.38e-12 + 2 * 0.68e-12) / 8, rel=1e-5)
    assert sizes["as"] == pytest.approx(0.38e-12, rel=1e-5)
    assert sizes["pd"] == pytest.approx((6 * 2.38e-6 + 2 * 4.68e-6) / 8, rel=1e-5)
    assert sizes["ps"] == pytest.approx(2.38e-6, rel=1e-5)
    assert not any(d[0] in ("X4", "X5") for d in _devices(merged))
    for name in ("X6", "X7", "X8", "X9"):       # other w, other l, other nets, other model
        assert next(d for d in _devices(merged) if d[0] == name)[-1] == "m=1"
    assert "X11 a b cap_cmim l=7u w=7u" in merged and "Cw0 a b 1.5e-15" in merged
    assert ".subckt cell g a b vss" in merged
    assert merged.index(".ends") > merged.index("X9 ")


def test_junction_sums_kept_either_way_round():
    # the end finger drawn the other way round puts its wide diffusion on the same net
    text = EXTRACTED.replace("X5 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u",
                             "X5 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u")
    merged, _ = merge_fingers.merge(text)
    x1 = next(d for d in _devices(merged) if d[0] == "X1")
    sizes = {w.split("=")[0]: merge_fingers.number(w.split("=")[1]) for w in x1 if "=" in w}
    assert sizes["ad"] == pytest.approx((7 * 0.38e-12 + 0.68e-12) / 8, rel=1e-5)
    assert sizes["as"] == pytest.approx((7 * 0.38e-12 + 0.68e-12) / 8, rel=1e-5)


def test_other_sizes_do_not_merge():
    text = EXTRACTED.replace("X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
                             "X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2.5u")
    merged, (fingers, devices) = merge_fingers.merge(text)
    assert devices == 6
    assert next(d for d in _devices(merged) if d[0] == "X1")[-1] == "m=7"


def test_junction_given_for_some_fingers_only_fails():
    text = EXTRACTED.replace("X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u",
                             "X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_continuation_lines():
    text = EXTRACTED.replace(" w=2u l=0.13u pre_layout=0\nX2", "\n+ w=2u l=0.13u pre_layout=0\nX2", 1)
    assert merge_fingers.merge(text)[1] == (12, 5)


@pytest.mark.parametrize("bad", [
    "X12 a g b sg13_lv_nmos w=2u l=0.13u",              # three nets
    "X12 a g b vss sg13_lv_nmos w= l=0.13u",            # a parameter without a value
    "X12 a g b vss sg13_lv_nmos w=2u l=0.13u m=1.5",    # m not an integer
    "X12 a g b vss sg13_lv_nmos w=2u l=0.13u m=0",      # m not positive
])
def test_garbled_line_fails(bad):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTED.replace(".ends", bad + "\n.ends"))


def test_ports_must_be_the_schematics():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTED, ["a", "b", "g", "vdd"])


def test_command_line(tmp_path):
    (tmp_path / "x.spice").write_text(EXTRACTED)
    (tmp_path / "s.sp").write_text(".subckt cell vss g b a\nR1 a b 1\n.ends\n")
    out = tmp_path / "m.spice"
    script = str(ROOT / "layout" / "merge_fingers.py")
    done = subprocess.run([sys.executable, script, str(tmp_path / "x.spice"), str(tmp_path / "s.sp"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert ".subckt cell vss g b a" in out.read_text()
    (tmp_path / "bad.spice").write_text(EXTRACTED.replace("X2 a g b vss", "X2 a g b vss w"))
    done = subprocess.run([sys.executable, script, str(tmp_path / "bad.spice"), str(tmp_path / "s.sp"),
                           str(tmp_path / "m2.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "m2.spice").exists()


SWITCH = f"""* the injection switch's shape: PMOS fingers between outp and outn, bulk at the well nw, every
* other row drawn source-for-drain; the well ties XWp/XWn (nw to outp and to outn, gates crossed)
* share model, size, bulk and a diffusion net with each other but not gate and source; the driver's
* PMOS fingers share gate net and bulk but not the diffusions
.subckt cell outp outn injb inj vdd
X1 outp injb outn nw sg13_lv_pmos ad=0.44p pd=2.84u as=0.44p ps=2.84u w=2u l=0.13u {P}
X2 outn injb outp nw sg13_lv_pmos ad=0.44p pd=2.84u as=0.44p ps=2.84u w=2u l=0.13u {P}
X3 outp injb outn nw sg13_lv_pmos ad=0.68p pd=4.68u as=0.44p ps=2.84u w=2u l=0.13u {P}
X4 injb inj vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u {P}
X5 injb inj vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u {P}
X6 nw outn outp nw sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u {P}
X7 outn outp nw nw sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u {P}
.ends
"""


def test_pmos_switch_fingers():
    merged, (fingers, devices) = merge_fingers.merge(SWITCH)
    assert (fingers, devices) == (7, 4)
    sw = next(d for d in _devices(merged) if d[0] == "X1")
    # outn < outp: the lesser net is written as drain; X3's wide diffusion is on outp, its source
    assert sw[1:6] == ["outn", "injb", "outp", "nw", "sg13_lv_pmos"] and sw[-1] == "m=3"
    sizes = {w.split("=")[0]: merge_fingers.number(w.split("=")[1]) for w in sw if "=" in w}
    assert sizes["ad"] == pytest.approx(0.44e-12, rel=1e-5)
    assert sizes["as"] == pytest.approx((2 * 0.44e-12 + 0.68e-12) / 3, rel=1e-5)
    drv = next(d for d in _devices(merged) if d[0] == "X4")
    assert drv[1:6] == ["injb", "inj", "vdd", "vdd", "sg13_lv_pmos"] and drv[-1] == "m=2"
    # the well ties stay two devices, each with its own gate (X7 written with nw as drain)
    ties = {d[0]: d[1:5] + [d[-1]] for d in _devices(merged) if d[0] in ("X6", "X7")}
    assert ties == {"X6": ["nw", "outn", "outp", "nw", "m=1"], "X7": ["nw", "outp", "outn", "nw", "m=1"]}
