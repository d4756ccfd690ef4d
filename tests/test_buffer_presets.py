"""Known-answer tests of tools/buffer_presets.py: the wrdata reader, the averaging at the tank's
falling crossings of 2*kick, the deck's per-corner switch, the plain-start deck and the rewrite
between markers. Garbled or missing inputs must raise."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import buffer_presets as bp  # noqa: E402

F = 2e9
W = 2 * np.pi * F
AMP = 0.3       # tank amplitude a side: outp - outn = 2*AMP*cos(wt)
KICK = 0.04


def waveforms(t_end=30e-9, seed=1, early_offset=0.0):
    """outp/outn around 1.2 V with difference 2*AMP*cos(wt) on seeded non-uniform steps; node a = sin(wt),
    node b = 0.5 + 0.1*cos(wt) (+ early_offset before the last 10 ns), node c = time-independent 0.7."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2e-12, 1.0e-12, int(t_end / 0.2e-12)))))
    t = t[t <= t_end]
    d = 2 * AMP * np.cos(W * t)
    b = 0.5 + 0.1 * np.cos(W * t) + np.where(t < t[-1] - bp.WINDOW, early_offset, 0.0)
    return {"time": t, "v(outp)": 1.2 + d / 2, "v(outn)": 1.2 - d / 2, "v(a)": np.sin(W * t),
            "v(b)": b, "v(c)": np.full_like(t, 0.7)}


def wrdata_text(cols):
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n"


class ValuesAtFalls(unittest.TestCase):
    def test_known_answer(self):
        cols = bp.read_wrdata(wrdata_text(waveforms()))
        got = bp.values_at_falls(cols, KICK, {"pa": "a", "pb": "b", "pc": "c"})
        # falling through 2*KICK: cos(wt) = KICK/AMP on the side where sin(wt) > 0
        ratio = KICK / AMP
        self.assertAlmostEqual(got["pa"], np.sqrt(1 - ratio ** 2), delta=2e-4)   # +0.991; a rising crossing gives -0.991
        self.assertAlmostEqual(got["pb"], 0.5 + 0.1 * ratio, delta=1e-5)          # 0.5133; kick in place of 2*kick gives 0.5067
        self.assertAlmostEqual(got["pc"], 0.7, delta=1e-12)

    def test_only_the_last_window(self):
        cols = bp.read_wrdata(wrdata_text(waveforms(early_offset=0.5)))
        got = bp.values_at_falls(cols, KICK, {"pb": "b"})
        self.assertAlmostEqual(got["pb"], 0.5 + 0.1 * KICK / AMP, delta=1e-5)

    def test_too_few_crossings_fail(self):
        cols = bp.read_wrdata(wrdata_text(waveforms()))
        with self.assertRaises(ValueError):
            bp.values_at_falls(cols, KICK, {"pa": "a"}, window=2e-9)   # 4 crossings
        with self.assertRaises(ValueError):
            bp.values_at_falls(cols, AMP * 1.1, {"pa": "a"})           # 2*kick above the swing

    def test_missing_node_fails(self):
        cols = bp.read_wrdata(wrdata_text(waveforms()))
        with self.assertRaises(ValueError):
            bp.values_at_falls(cols, KICK, {"pz": "z"})


class ReadWrdata(unittest.TestCase):
    GOOD = "time v(outp) v(outn)\n0 1.2 1.2\n1e-12 1.21 1.19\n2e-12 1.22 1.18\n"

    def test_reads(self):
        cols = bp.read_wrdata(self.GOOD)
        self.assertEqual(sorted(cols), ["time", "v(outn)", "v(outp)"])
        self.assertEqual(cols["v(outn)"][2], 1.18)
        self.assertEqual(cols["time"][1], 1e-12)

    def test_garbled_fail(self):
        bad = ["",
               "time v(outp)\n",                                             # no rows
               "time v(outp) v(outn)\n0 1.2 1.2\n1e-12 1.21\n2e-12 1 1\n",     # short row
               "time v(outp) v(outn)\n0 1.2 1.2\n1e-12 x 1.19\n2e-12 1 1\n",   # not a number
               "v(outp) v(outn)\n1.2 1.2\n1.21 1.19\n1.22 1.18\n",            # no time column
               "time v(outp) v(outn)\n0 1.2 1.2\n0 1.21 1.19\n2e-12 1 1\n",    # time not increasing
               "time v(outp) v(outn)\n0 1.2 1.2\n1e-12 nan 1.19\n2e-12 1 1\n"]
        for text in bad:
            with self.assertRaises(ValueError, msg=repr(text)):
                bp.read_wrdata(text)


class DeckText(unittest.TestCase):
    DECK = ("* t\n.param kick = {cs == 1 ? 0.037 : (cs == 2 ? 0.043 : 0.038)}\n"
            f"{bp.BEGIN} (`old`) ----\n.param ic_tail = {{cs == 1 ? 0.1 : (cs == 2 ? 0.2 : 0.3)}}\n"
            f"{bp.END}\n.ic v(outp)={{vdd+kick}} v(outn)={{vdd-kick}} v(vtune)={{ic_vtune}}\n"
            "+ v(clk_out)={ic_clk}\n.tran {tstep} {tstop}\n.control\nrun\nmeas tran x\nquit\n.endc\n"
            ".param tstop=3n\n.end\n")

    def test_corner_values(self):
        self.assertEqual(bp.corner_values(self.DECK, "kick"), {"slow": 0.037, "fast": 0.043, "typical": 0.038})
        with self.assertRaises(ValueError):
            bp.corner_values(self.DECK, "nokick")
        with self.assertRaises(ValueError):
            bp.corner_values(".param kick = {cs == 1 ? 0.037 : 0.04}\n", "kick")

    def test_plain_deck(self):
        deck = bp.plain_deck(self.DECK, "plain.txt")
        self.assertIn(".ic v(outp)={vdd+kick} v(outn)={vdd-kick}\n.tran", deck)
        self.assertNotIn("ic_vtune", deck.split(".tran")[1])
        self.assertNotIn("meas", deck)
        self.assertIn("wrdata plain.txt v(outp) v(outn) v(xosc.xcore.tail)", deck)
        tail = deck[deck.index(".param tstop=3n"):]
        self.assertIn(".param tstep=2e-12\n.param tstop=3e-08\n.end\n", tail)
        with self.assertRaises(ValueError):
            bp.plain_deck(self.DECK.replace(".ic v(outp)", ".ic v(outx)"), "p.txt")
        with self.assertRaises(ValueError):
            bp.plain_deck(self.DECK.replace(".control\n", ""), "p.txt")

    def test_param_lines_order(self):
        presets = {c: {p: v for p in bp.NODES} for c, v in (("slow", 1.0), ("fast", 2.0), ("typical", 3.0))}
        presets["slow"]["ic_tail"] = 0.12345
        lines = bp.param_lines(presets)
        self.assertEqual(lines[0], ".param ic_tail = {cs == 1 ? 0.1235 : (cs == 2 ? 2.0000 : 3.0000)}")
        self.assertEqual(len(lines), len(bp.NODES))
        parsed = bp.corner_values("\n".join(lines), "ic_clk")
        self.assertEqual(parsed, {"slow": 1.0, "fast": 2.0, "typical": 3.0})
        with self.assertRaises(ValueError):
            bp.param_lines({"slow": presets["slow"], "typical": presets["typical"]})

    def test_rewrite(self):
        new = bp.rewrite(self.DECK, [".param ic_tail = {cs == 1 ? 0.4 : (cs == 2 ? 0.5 : 0.6)}"], "cmd")
        self.assertIn(f"{bp.BEGIN} (`cmd`) ----\n.param ic_tail = {{cs == 1 ? 0.4", new)
        self.assertNotIn("0.1 :", new)
        self.assertTrue(new.endswith(self.DECK[self.DECK.index(bp.END):]))
        for broken in (self.DECK.replace(bp.END, ""), self.DECK.replace(bp.BEGIN, ""),
                       self.DECK + bp.END + "\n"):
            with self.assertRaises(ValueError):
                bp.rewrite(broken, [], "cmd")


if __name__ == "__main__":
    unittest.main()
