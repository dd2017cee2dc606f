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

        # the first finding's box sits where the report puts it
        first = findings[0]
        item = next(database.each_item())
        box = next(v for v in item.each_value() if v.is_box()).box()
        self.assertAlmostEqual(box.center().x, first["x_um"], places=3)
        self.assertAlmostEqual(box.center().y, first["y_um"], places=3)
        self.assertEqual(database.cell_by_id(item.cell_id()).name(), first["cell"])


if __name__ == "__main__":
    unittest.main()
