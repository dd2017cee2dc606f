# -- test_models.py: models testbenches, clean and with planted bugs -------

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
SCRIPT     = "tests/models/run.sh"
PATCH      = ROOT / "tests/cases/models_carry_swapped.patch"
ROW_PATCH  = ROOT / "tests/cases/rb_row_hin_zero.patch"
SOURCES    = ("verilog", "tests/models")
TOOLS      = ("bash", "iverilog", "vvp", "patch")
PASSED     = "models: all vectors match"
ROW_PASSED = "rb_row: all sums match"


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=120)


class Models(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.problems = [f"{tool} is not on PATH" for tool in TOOLS if shutil.which(tool) is None]

    def simulate(self, patch=None):
        """run.sh's exit status and output on a copy of the models."""
        if self.problems:
            self.fail("; ".join(self.problems))
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder)
            for name in SOURCES:
                shutil.copytree(ROOT / name, copy / name)

            if patch is not None:
                applied = run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], copy)
                self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)

            simulated = run(["bash", SCRIPT], copy)
            return simulated.returncode, simulated.stdout + simulated.stderr

    def test_clean_copy_passes(self):
        status, output = self.simulate()
        lines = output.rstrip().splitlines()
        self.assertEqual(status, 0, output)
        self.assertIn("CMP42_X1: 32 vectors, 0 mismatches", output)
        self.assertIn("RBA_X1: 32 vectors, 0 mismatches", output)
        self.assertIn(PASSED, lines)
        self.assertIn("rb_row: 4096 cases, 0 mismatches", output)
        self.assertEqual(lines[-1], ROW_PASSED)

    def test_carry_swapped_fails(self):
        status, output = self.simulate(PATCH)
        self.assertEqual(status, 1, output)
        self.assertIn("CMP42_X1 mismatch:", output)
        self.assertRegex(output, r"CMP42_X1: 32 vectors, [1-9]\d* mismatches")
        self.assertNotIn(PASSED, output)

    def test_row_hin_zero_fails(self):
        status, output = self.simulate(ROW_PATCH)
        self.assertEqual(status, 1, output)
        self.assertIn(PASSED, output.splitlines())
        self.assertIn("rb_row mismatch:", output)
        self.assertRegex(output, r"rb_row: 4096 cases, [1-9]\d* mismatches")
        self.assertNotIn(ROW_PASSED, output)


if __name__ == "__main__":
    unittest.main()
