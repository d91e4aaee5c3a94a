# Placement of the DAC block in the example chip

import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/macro_example/macro_example.tcl"
ABSTRACT = ROOT / "build/lef/dac10_3ch.lef"
SIGNALS = 34
LEAST_MARGIN = 11.04


def run(out, **settings):
    environment = dict(os.environ, MACRO_LEF=str(ABSTRACT), OUT_DIR=str(out))
    environment.update({name: str(value) for name, value in settings.items()})
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def block_size():
    match = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", ABSTRACT.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{ABSTRACT} has no SIZE")
    return float(match[1]), float(match[2])


def figures(path):
    result = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise ValueError(f"{path} line {number} is not 'name = value': {line!r}")
        result[match[1]] = match[2]
    return result


class MacroExample(unittest.TestCase):
    def setUp(self):
        self.assertTrue(ABSTRACT.is_file(), f"{ABSTRACT} is missing, so build the layouts first")
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def passes(self, **settings):
        out = self.folder / "out"
        result = run(out, **settings)
        self.assertEqual(result.returncode, 0, result.stdout[-3000:] + result.stderr)
        return figures(out / "report.txt"), out

    def fails(self, expected, **settings):
        out = self.folder / "out"
        result = run(out, **settings)
        self.assertNotEqual(result.returncode, 0, result.stdout[-3000:])
        # OpenROAD sends a script's stderr to its stdout, so the message is looked for in both.
        self.assertRegex(result.stdout + result.stderr, expected)
        self.assertFalse((out / "report.txt").exists(), "a failed run wrote its report")

    def test_block_is_placed_and_routed(self):
        print("macro example: the real abstract with the default margin")
        width, height = block_size()
        report, out = self.passes()
        self.assertEqual(report["block"], "dac10_3ch")
        self.assertEqual(report["block_orientation"], "R0")
        self.assertGreaterEqual(float(report["block_x_um"]), 40)
        self.assertGreaterEqual(float(report["block_y_um"]), 40)
        self.assertGreaterEqual(float(report["die_width_um"]) - float(report["block_x_um"]) - width, 40)
        self.assertGreaterEqual(float(report["die_height_um"]) - float(report["block_y_um"]) - height, 40)
        self.assertEqual(int(report["pins_placed"]), SIGNALS)
        self.assertEqual(int(report["nets_routed"]), SIGNALS)
        self.assertEqual(int(report["overflow"]), 0)
        self.assertGreater(float(report["wirelength_um"]), 0)

        # check every IO pin lies above the block
        text = (out / "dac_example.def").read_text()
        self.assertRegex(text, r"- dac dac10_3ch \+ FIXED \( \d+ \d+ \) N ;")
        pins = [int(y) for y in re.findall(r"\+ PLACED \( \d+ (\d+) \) \w+ ;", text)]
        self.assertEqual(len(pins), SIGNALS)
        block_top = (float(report["block_y_um"]) + height) * 1000
        self.assertTrue(all(y > block_top for y in pins), pins)

    def test_margin_below_the_pin_border_fails(self):
        print(f"macro example: margin {LEAST_MARGIN} um passes, 5 nm less fails")
        report, _ = self.passes(MACRO_MARGIN=LEAST_MARGIN)
        self.assertEqual(int(report["overflow"]), 0)
        self.fails("cannot hold the block", MACRO_MARGIN=f"{LEAST_MARGIN - 0.005:.3f}")

    def test_overflow_fails(self):
        # The router keeps at least one track on every gcell edge for any adjustment below 1,
        # so 1 is the first value that leaves the nets without room.
        print("macro example: 99 % of the tracks reserved passes, 100 % overflows")
        report, _ = self.passes(ROUTING_ADJUSTMENT=0.99)
        self.assertEqual(int(report["overflow"]), 0)
        self.fails(r"overflow [1-9]\d*", ROUTING_ADJUSTMENT=1)

    def test_pins_above_the_routing_layers_fail(self):
        print("macro example: met2 pins with routing on met1 only")
        self.fails("global routing failed", ROUTING_LAYERS="met1-met1")

    def test_missing_abstract_fails(self):
        print("macro example: no block LEF")
        self.fails("is missing", MACRO_LEF=self.folder / "dac10_3ch.lef")

    def test_garbled_abstract_fails(self):
        print("macro example: a semicolon after the MACRO name")
        garbled = self.folder / "dac10_3ch.lef"
        text = ABSTRACT.read_text()
        self.assertIn("\nMACRO dac10_3ch\n", text)
        garbled.write_text(text.replace("\nMACRO dac10_3ch\n", "\nMACRO dac10_3ch ;\n"))
        self.fails("ODB-0292", MACRO_LEF=garbled)

    def test_unknown_block_fails_to_link(self):
        print("macro example: a wrapper that names dac10_4ch")
        wrapper = self.folder / "wrapper.v"
        wrapper.write_text((ROOT / "flow/macro_example/wrapper.v").read_text().replace("dac10_3ch dac", "dac10_4ch dac"))
        self.fails("ORD-2013", WRAPPER=wrapper)


if __name__ == "__main__":
    unittest.main()
