"""Tests of onilck/raw.py on raw files that ngspice writes from tests/cases/rc_pulse.sp (ideal R, C and
sources), run in a temporary folder, and on damaged copies of them and hand-written ones.

Runs under `python3 -m pytest -q tests/test_raw.py` and `python3 -m unittest tests.test_raw`; the
tests that need ngspice fail when it is not on the PATH (a check that can't run is no pass).
"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import meas, raw  # noqa: E402

DECK = ROOT / "tests" / "cases" / "rc_pulse.sp"
TAU = 1e3 * 100e-15


def write_raw(path, names, table, binary=True, flags="real", points=None, plotname="Transient Analysis"):
    """A raw file in ngspice's layout: names (scale first), table[point, variable]."""
    table = np.asarray(table)
    lines = ["Title: * hand-written", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plotname}",
             f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {table.shape[0] if points is None else points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    if binary:
        data = ("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
    else:
        body = "".join(f" {p}\t" + "\n\t".join(f"{x:.15e}" for x in row) + "\n\n" for p, row in enumerate(table))
        data = ("\n".join(lines) + "\nValues:\n" + body).encode()
    Path(path).write_bytes(data)
    return Path(path)


class HandWritten(unittest.TestCase):
    """Layout and failure cases that need no simulator."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.t = np.linspace(0, 1e-9, 11)
        self.table = np.column_stack((self.t, np.sin(self.t * 1e9), -1e-3 * np.ones_like(self.t)))
        self.names = ["time", "V(Out)", "i(vdd)"]

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_binary_and_ascii_read_back(self):
        for binary in (True, False):
            r = raw.read(write_raw(self.folder / "a.raw", self.names, self.table, binary=binary))
            self.assertEqual(list(r), ["time", "v(out)", "i(vdd)"])
            self.assertEqual(r.plotname, "Transient Analysis")
            np.testing.assert_allclose(r["V(OUT)"], self.table[:, 1], rtol=1e-14)
            np.testing.assert_array_equal(r["i(vdd)"], -1e-3)

    def test_names_asked_for(self):
        path = write_raw(self.folder / "a.raw", self.names, self.table)
        self.assertEqual(list(raw.read(path, names=["i(vdd)"])), ["time", "i(vdd)"])
        with self.assertRaises(ValueError):
            raw.read(path, names=["v(out)", "v(nope)"])
        with self.assertRaises(ValueError):
            raw.read(path)["v(nope)"]

    def test_nan_raises_binary_and_ascii(self):
        self.table[4, 1] = np.nan
        for binary in (True, False):
            with self.assertRaises(ValueError):
                raw.read(write_raw(self.folder / "a.raw", self.names, self.table, binary=binary))

    def test_more_points_in_header_than_data_raise(self):
        for binary in (True, False):
            with self.assertRaises(ValueError):
                raw.read(write_raw(self.folder / "a.raw", self.names, self.table, binary=binary, points=12))

    def test_garbled_headers_raise(self):
        good = write_raw(self.folder / "a.raw", self.names, self.table).read_bytes()
        damaged = {
            "flags": good.replace(b"Flags: real", b"Flags: wobbly"),
            "points": good.replace(b"No. Points: 11", b"No. Points: eleven"),
            "no points line": good.replace(b"No. Points: 11\n", b""),
            "variable count": good.replace(b"No. Variables: 3", b"No. Variables: 4"),
            "variable index": good.replace(b"\t1\tV(Out)", b"\t7\tV(Out)"),
            "line without colon": good.replace(b"Plotname: Transient Analysis", b"Plotname Transient"),
            "no data marker": good.replace(b"Binary:\n", b"Bimary:\n"),
            "not a raw file": b"hello world\n",
            "empty": b"",
        }
        for what, data in damaged.items():
            path = self.folder / "bad.raw"
            path.write_bytes(data)
            with self.subTest(what), self.assertRaises(ValueError):
                raw.read(path)

    def test_missing_file_raises(self):
        with self.assertRaises(ValueError):
            raw.read(self.folder / "none.raw")


class FromNgspice(unittest.TestCase):
    """Files that ngspice itself wrote (one ngspice run for the class)."""

    @classmethod
    def setUpClass(cls):
        if not shutil.which("ngspice"):
            raise RuntimeError("ngspice is not on the PATH: these tests can't run")
        cls.folder = Path(tempfile.mkdtemp())
        env = dict(os.environ, SPICE_USERINIT_DIR=str(cls.folder))   # no user init: ideal elements only
        done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=cls.folder, env=env,
                              capture_output=True, text=True, timeout=120)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice failed on {DECK.name}: {done.stdout[-400:]}{done.stderr[-400:]}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_transient_binary_equals_ascii(self):
        b = raw.read(self.folder / "rc_tran_bin.raw")
        a = raw.read(self.folder / "rc_tran_asc.raw")
        self.assertEqual(list(b), ["time", "v(in)", "v(a)", "i(vdd)"])
        self.assertEqual(list(a), list(b))
        self.assertEqual(b.plotname, "Transient Analysis")
        for name in b:
            np.testing.assert_allclose(a[name], b[name], rtol=1e-13, atol=1e-25)

    def test_transient_known_values(self):
        r = raw.read(self.folder / "rc_tran_bin.raw", names=["v(in)", "v(a)", "i(vdd)"])
        t = r["time"]
        self.assertEqual(t[0], 0.0)
        self.assertAlmostEqual(t[-1], 3e-9, delta=1e-21)
        self.assertTrue((np.diff(t) > 0).all())
        np.testing.assert_allclose(meas.crossings(t, r["v(in)"], 0.6, "rise"), [0.11e-9, 1.11e-9, 2.11e-9],
                                   rtol=0, atol=1e-16)
        np.testing.assert_allclose(r["i(vdd)"], -1.2e-3, rtol=1e-9)            # the source delivers
        self.assertAlmostEqual(meas.power_mw(t, r["i(vdd)"], 1.2, 0.5e-9, 2.5e-9), 1.44, places=6)
        # v(a) at the end of the first pulse: 1.2 V charged for 0.49 ns (from mid-ramp) through tau
        v_end = np.interp(0.6e-9, t, r["v(a)"])
        self.assertAlmostEqual(v_end, 1.2 * (1 - np.exp(-0.49e-9 / TAU)), delta=0.01)

    def test_ac_complex(self):
        for name in ("rc_ac_bin.raw", "rc_ac_asc.raw"):
            r = raw.read(self.folder / name)
            self.assertEqual(r.plotname, "AC Analysis")
            self.assertEqual(r.flags, "complex")
            f = r["frequency"]
            self.assertEqual(f.dtype, np.float64)
            np.testing.assert_allclose(r["v(a)"], 1 / (1 + 2j * np.pi * f * TAU), rtol=1e-9)

    def test_two_plots_in_one_file(self):
        both = self.folder / "both.raw"
        both.write_bytes((self.folder / "rc_tran_bin.raw").read_bytes() + (self.folder / "rc_ac_asc.raw").read_bytes())
        self.assertEqual([p.plotname for p in raw.read_all(both)], ["Transient Analysis", "AC Analysis"])
        self.assertIn("frequency", raw.read(both, plot="ac analysis"))
        with self.assertRaises(ValueError):
            raw.read(both, plot="Noise Spectral Density Curves")

    def test_truncated_files_raise(self):
        for name, cut in (("rc_tran_bin.raw", 100), ("rc_tran_asc.raw", 200), ("rc_tran_bin.raw", 1)):
            data = (self.folder / name).read_bytes()
            path = self.folder / ("cut_" + name)
            path.write_bytes(data[:-cut])
            with self.subTest(name=name, cut=cut), self.assertRaises(ValueError):
                raw.read(path)

    def test_nan_in_ngspice_file_raises(self):
        data = bytearray((self.folder / "rc_tran_bin.raw").read_bytes())
        start = data.index(b"Binary:\n") + len(b"Binary:\n")
        data[start + 8 * 41: start + 8 * 42] = np.array([np.nan], "<f8").tobytes()   # point 10, v(in)
        path = self.folder / "nan.raw"
        path.write_bytes(bytes(data))
        with self.assertRaises(ValueError):
            raw.read(path)

    def test_garbled_ngspice_header_raises(self):
        data = (self.folder / "rc_tran_asc.raw").read_bytes().replace(b"Variables:", b"Variablez:", 1)
        path = self.folder / "garbled.raw"
        path.write_bytes(data)
        with self.assertRaises(ValueError):
            raw.read(path)


if __name__ == "__main__":
    unittest.main()
