# -- test_aplint_markers.py: aplint's marker database opens in KLayout -------

import json
import os
import subprocess
import tempfile
import unittest
from pathlib import Path

# klayout.db binds the box type that rdb values return
import klayout.db  # noqa: F401
import klayout.rdb as rdb

ROOT   = Path(__file__).resolve().parents[1]
APLINT = ROOT / "build/target/release/aplint"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"


class Markers(unittest.TestCase):

    def test_every_finding_is_one_marker(self):
        self.assertTrue(APLINT.is_file(), f"{APLINT} is missing: run make aplint")
        with tempfile.TemporaryDirectory() as folder:
            report = Path(folder) / "kit.json"
            markers = Path(folder) / "kit.lyrdb"
            subprocess.run(
                [APLINT, "check", "--list", "--spec", "spec/arith.toml",
                 "--gds", KIT / "gds/sky130_fd_sc_hd.gds",
                 "--lef", KIT / "lef/sky130_fd_sc_hd.lef",
                 "--report", report, "--lyrdb", markers],
                cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
            findings = [f for cell in json.loads(report.read_text())["cells"]
                        for check in cell["checks"] for f in check["findings"]]
            database = rdb.ReportDatabase("aplint")
            database.load(str(markers))

        self.assertGreater(len(findings), 0)
        self.assertEqual(database.num_items(), len(findings))
        self.assertEqual(sorted(c.name() for c in database.each_category()), ["grid", "lef"])

        # every item sits where the report puts its finding and keeps every
        # character of the cause, apostrophes included
        items = list(database.each_item())
        self.assertEqual(len(items), len(findings))
        self.assertTrue(any("'" in f["cause"] for f in findings))
        for finding, item in zip(findings, items):
            values = list(item.each_value())
            box = next(v for v in values if v.is_box()).box()
            text = next(v for v in values if v.is_string()).string()
            self.assertAlmostEqual(box.center().x, finding["x_um"], places=3)
            self.assertAlmostEqual(box.center().y, finding["y_um"], places=3)
            self.assertEqual(database.cell_by_id(item.cell_id()).name(), finding["cell"])
            self.assertEqual(text, f"{finding['kind']}: {finding['cause']}")

if __name__ == "__main__":
    unittest.main()
