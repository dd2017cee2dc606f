# -- test_fault_margins.py: aplint grid and LEF faults, both margins --------

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
APLINT  = "build/target/release/aplint"
LAYOUT  = "build/gds/FA_X1.gds"
LEF     = "lef/FA_X1.lef"
SOURCES = ("Makefile", "cells", "lef", "spec")
TOOLS   = ("make", "magic", "patch")

# fault: check, layout rebuilt from the Tcl, message past the limit
FAULTS = {
    "pin_off_track":     ("grid", True,  "pin COUT holds 0 lattice crossings on li1"),
    "width_off_sites":   ("grid", True,  "width 12.425 um is not a whole number of 0.46 um sites"),
    "lef_pin_off_shape": ("lef",  False, "pin COUT rectangle (0.6600, 0.6200) to (0.8300, 2.4150) "
                                         "on li1: 0.008975 um2 of it leaves the GDS shape"),
}


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=120)


class FaultMargins(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.problems = [f"{tool} is not on PATH" for tool in TOOLS if shutil.which(tool) is None]
        for path in (APLINT, LAYOUT):
            if not (ROOT / path).is_file():
                cls.problems.append(f"{path} is missing; run make aplint cells")

    def lint(self, patch, check, rebuild):
        """aplint's exit status and output on a patched copy of the library."""
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder)
            for name in SOURCES:
                if (ROOT / name).is_dir():
                    shutil.copytree(ROOT / name, copy / name)
                else:
                    shutil.copy2(ROOT / name, copy / name)
            (copy / APLINT).parent.mkdir(parents=True)
            (copy / APLINT).symlink_to(ROOT / APLINT)

            # patch, then the layout and its LEF where the library keeps it
            applied = run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], copy)
            self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
            if rebuild:
                built = run(["make", LAYOUT], copy)
                self.assertEqual(built.returncode, 0, built.stdout + built.stderr)
                shutil.copy(copy / "build/lef/FA_X1.lef", copy / LEF)
            else:
                (copy / LAYOUT).parent.mkdir(parents=True)
                shutil.copy(ROOT / LAYOUT, copy / LAYOUT)

            linted = run([APLINT, "check", "--only", check, "--spec", "spec/arith.toml",
                          "--gds", LAYOUT, "--lef", LEF], copy)
            return linted.returncode, linted.stdout + linted.stderr

    def margins(self, fault):
        if self.problems:
            self.fail("; ".join(self.problems))
        check, rebuild, message = FAULTS[fault]
        with self.subTest("just inside"):
            status, output = self.lint(ROOT / f"tests/cases/{fault}_inside.patch", check, rebuild)
            self.assertEqual(status, 0, output)
        with self.subTest("just past"):
            status, output = self.lint(ROOT / f"tests/faults/{fault}.patch", check, rebuild)
            self.assertEqual(status, 1, output)
            self.assertIn(message, output)

    def test_pin_off_track(self):
        self.margins("pin_off_track")

    def test_width_off_sites(self):
        self.margins("width_off_sites")

    def test_lef_pin_off_shape(self):
        self.margins("lef_pin_off_shape")


if __name__ == "__main__":
    unittest.main()
