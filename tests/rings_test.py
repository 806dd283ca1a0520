import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "checks", "rings.py")
sys.path.insert(0, os.path.join(ROOT, "checks"))

import rings

# KIT LAYERS
# Written out here, not taken from rings.KITS, so that a wrong number in the
# script's table fails a test.
SKY130 = {
    "mim": (89, 44), "plate": (70, 20), "via_on": (70, 44), "via_off": (70, 44),
    "top": (71, 20), "strap_via": (71, 44), "strap": (72, 20),
    "poly": (66, 20), "active": (65, 20), "tap": (65, 44),
}
SG13G2 = {
    "mim": (36, 0), "plate": (67, 0), "via_on": (129, 0), "via_off": (125, 0),
    "top": (126, 0), "strap_via": (133, 0), "strap": (134, 0),
    "poly": (5, 0), "active": (1, 0), "psd": (14, 0), "nwell": (31, 0),
}

PITCH = 6.0


# LAYOUT BUILDERS
def write_cell(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for pair, box in shapes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(*box))
    layout.write(os.path.join(folder, name + ".gds"))


def mim_unit(layers, column, row, dummy):
    x = column * PITCH
    y = row * PITCH
    shapes = [
        (layers["plate"], (x - 0.5, y - 0.5, x + 4.5, y + 4.5)),
        (layers["mim"], (x, y, x + 4, y + 4)),
        (layers["via_on"], (x + 1.9, y + 1.9, x + 2.1, y + 2.1)),
    ]
    if dummy:
        shapes.append((layers["top"], (x + 0.2, y + 0.2, x + 4.4, y + 3.8)))
        shapes.append((layers["via_off"], (x + 4.1, y + 1.9, x + 4.3, y + 2.1)))
    else:
        shapes.append((layers["top"], (x + 0.2, y + 0.2, x + 3.8, y + 3.8)))
        shapes.append((layers["strap_via"], (x + 0.9, y + 0.9, x + 1.1, y + 1.1)))
    return shapes


# Active units size x size, the actives' top plates strapped on the metal
# above, in a ring of dummies unless dummies is false.
def cap_array(layers, size=3, dummies=True, missing=()):
    shapes = []
    span = range(size + 2) if dummies else range(1, size + 1)
    for row in span:
        for column in span:
            dummy = row in (0, size + 1) or column in (0, size + 1)
            if (column, row) in missing:
                continue
            shapes += mim_unit(layers, column, row, dummy)
    for row in range(1, size + 1):
        shapes.append((layers["strap"], (PITCH + 0.5, row * PITCH + 0.5, size * PITCH + 1.5, row * PITCH + 1.5)))
    return shapes


# The bottom side is drawn in two halves, a gap apart.
def ring(layer, left, bottom, right, top, width=0.4, gap=0.0):
    middle = (left + right) / 2
    return [
        (layer, (left, bottom, middle - gap / 2, bottom + width)),
        (layer, (middle + gap / 2, bottom, right, bottom + width)),
        (layer, (left, top - width, right, top)),
        (layer, (left, bottom, left + width, top)),
        (layer, (right - width, bottom, right, top)),
    ]


def mos(layers, x, y, p_type=False):
    shapes = [
        (layers["active"], (x, y, x + 2.5, y + 2)),
        (layers["poly"], (x + 1.175, y - 0.5, x + 1.325, y + 2.5)),
    ]
    if p_type:
        shapes.append((layers["psd"], (x - 0.3, y - 0.3, x + 2.8, y + 2.3)))
    return shapes


def p_tap_ring(layers, left, bottom, right, top, gap=0.0):
    shapes = ring(layers["active"], left, bottom, right, top, gap=gap)
    shapes += ring(layers["psd"], left - 0.2, bottom - 0.2, right + 0.2, top + 0.2, width=0.8)
    return shapes


class RingsCase(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, shapes):
        write_cell(self.folder.name, name, shapes)

    def run_rings(self, kit, *requests):
        output = io.StringIO()
        errors = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = rings.main([kit, self.folder.name] + list(requests))
        return status, output.getvalue() + errors.getvalue()


# DUMMY RING
class DummyRingTest(RingsCase):

    def test_clean_array_passes(self):
        self.write("cap_array", cap_array(SKY130))
        status, text = self.run_rings("sky130", "cap_array:dummy")
        self.assertEqual(status, 0, text)
        self.assertIn("all 9 active units have a neighbour on every side (16 dummies", text)
        self.assertNotIn("dummy ring", text)

    def test_missing_dummy_named(self):
        self.write("cap_array", cap_array(SKY130, missing={(0, 2)}))
        status, text = self.run_rings("sky130", "cap_array:dummy")
        self.assertEqual(status, 1, text)
        self.assertIn("dummy ring: 1 active units lack a neighbour", text)
        self.assertIn("first at (8.000, 14.000) um, left side", text)

    def test_first_place_independent_of_order(self):
        shapes = cap_array(SKY130, missing={(2, 0), (4, 3)})
        self.write("cap_array", shapes)
        forward = self.run_rings("sky130", "cap_array:dummy")
        self.write("cap_array", list(reversed(shapes)))
        backward = self.run_rings("sky130", "cap_array:dummy")
        self.assertEqual(forward[0], 1, forward[1])
        self.assertEqual(forward, backward)
        self.assertIn("2 active units lack a neighbour; first at (14.000, 8.000) um, bottom side", forward[1])
        self.assertIn("unit at (20.000, 20.000) um, right side", forward[1])

    def test_array_without_dummies_fails(self):
        self.write("cap_array", cap_array(SKY130, dummies=False))
        status, text = self.run_rings("sky130", "cap_array:dummy")
        self.assertEqual(status, 1, text)
        self.assertIn("8 active units lack a neighbour; first at (8.000, 8.000) um, left and bottom sides", text)

    def test_all_dummies_cannot_run(self):
        shapes = []
        for column in range(3):
            shapes += mim_unit(SKY130, column, 0, dummy=True)
        self.write("cap_array", shapes)
        status, text = self.run_rings("sky130", "cap_array:dummy")
        self.assertEqual(status, 2, text)
        self.assertIn("no active MIM units", text)

    def test_no_units_cannot_run(self):
        self.write("cap_array", ring(SKY130["tap"], 0, 0, 10, 6))
        status, text = self.run_rings("sky130", "cap_array:dummy")
        self.assertEqual(status, 2, text)
        self.assertIn("no MIM units", text)


# GUARD RING
class GuardRingTest(RingsCase):

    def test_closed_ring_passes(self):
        self.write("switch", ring(SKY130["tap"], 0, 0, 10, 6) + mos(SKY130, 1.5, 2) + mos(SKY130, 6, 2))
        status, text = self.run_rings("sky130", "switch:guard")
        self.assertEqual(status, 0, text)
        self.assertIn("rings: switch: all 2 devices lie inside closed tap rings", text)

    def test_one_grid_gap_fails(self):
        self.write("switch", ring(SKY130["tap"], 0, 0, 10, 6, gap=0.005) + mos(SKY130, 1.5, 2) + mos(SKY130, 6, 2))
        status, text = self.run_rings("sky130", "switch:guard")
        self.assertEqual(status, 1, text)
        self.assertIn("guard ring: 2 of 2 devices outside a closed tap ring; first at (2.750, 3.000) um", text)

    def test_device_outside_independent_of_order(self):
        shapes = ring(SKY130["tap"], 0, 0, 10, 6) + mos(SKY130, 1.5, 2) + mos(SKY130, 14, 8) + mos(SKY130, 12, 2)
        self.write("switch", shapes)
        forward = self.run_rings("sky130", "switch:guard")
        self.write("switch", list(reversed(shapes)))
        backward = self.run_rings("sky130", "switch:guard")
        self.assertEqual(forward[0], 1, forward[1])
        self.assertEqual(forward, backward)
        self.assertIn("2 of 3 devices outside a closed tap ring; first at (13.250, 3.000) um", forward[1])
        self.assertIn("device at (15.250, 9.000) um", forward[1])

    def test_no_devices_cannot_run(self):
        self.write("switch", ring(SKY130["tap"], 0, 0, 10, 6))
        status, text = self.run_rings("sky130", "switch:guard")
        self.assertEqual(status, 2, text)
        self.assertIn("no MOS devices", text)


# SG13G2 LAYERS
class Sg13g2Test(RingsCase):

    def test_array(self):
        self.write("cap_array", cap_array(SG13G2))
        self.assertEqual(self.run_rings("sg13g2", "cap_array:dummy")[0], 0)
        self.write("cap_array", cap_array(SG13G2, missing={(4, 2)}))
        status, text = self.run_rings("sg13g2", "cap_array:dummy")
        self.assertEqual(status, 1, text)
        self.assertIn("first at (20.000, 14.000) um, right side", text)

    def test_p_tap_ring(self):
        self.write("switch", p_tap_ring(SG13G2, 0, 0, 10, 6) + mos(SG13G2, 1.5, 2) + mos(SG13G2, 6, 2))
        self.assertEqual(self.run_rings("sg13g2", "switch:guard")[0], 0)
        self.write("switch", p_tap_ring(SG13G2, 0, 0, 10, 6, gap=0.005) + mos(SG13G2, 1.5, 2))
        status, text = self.run_rings("sg13g2", "switch:guard")
        self.assertEqual(status, 1, text)
        self.assertIn("guard ring: 1 of 1 devices", text)

    def test_n_tap_ring_in_nwell(self):
        well = [(SG13G2["nwell"], (-1, -1, 11, 7))]
        self.write("switch", well + ring(SG13G2["active"], 0, 0, 10, 6) + mos(SG13G2, 1.5, 2, p_type=True))
        self.assertEqual(self.run_rings("sg13g2", "switch:guard")[0], 0)

        # pSD over Activ in NWell is a PMOS source or drain, not a tap
        self.write("switch", well + p_tap_ring(SG13G2, 0, 0, 10, 6) + mos(SG13G2, 1.5, 2, p_type=True))
        self.assertEqual(self.run_rings("sg13g2", "switch:guard")[0], 1)


# CHECKS THAT CANNOT RUN
class ArgumentTest(RingsCase):

    def setUp(self):
        super().setUp()
        self.write("switch", ring(SKY130["tap"], 0, 0, 10, 6) + mos(SKY130, 1.5, 2))

    def test_unknown_kit(self):
        result = subprocess.run(
            [sys.executable, SCRIPT, "nokit", self.folder.name, "switch:guard"],
            capture_output=True, text=True,
        )
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown kit 'nokit'", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_command_line_pass(self):
        result = subprocess.run(
            [sys.executable, SCRIPT, "sky130", self.folder.name, "switch:guard"],
            capture_output=True, text=True,
        )
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "rings: switch: all 1 devices lie inside closed tap rings\n")
        self.assertNotIn("guard ring", result.stdout)

    def test_missing_gds(self):
        status, text = self.run_rings("sky130", "switch:guard", "opamp:guard")
        self.assertEqual(status, 2, text)
        self.assertIn("all 1 devices lie inside closed tap rings", text)
        self.assertIn("opamp:guard cannot run: no GDS file", text)

    def test_gds_without_cell(self):
        os.rename(os.path.join(self.folder.name, "switch.gds"), os.path.join(self.folder.name, "opamp.gds"))
        status, text = self.run_rings("sky130", "opamp:guard")
        self.assertEqual(status, 2, text)
        self.assertIn("holds no cell opamp", text)

    def test_unknown_check(self):
        status, text = self.run_rings("sky130", "switch:guard", "switch:density")
        self.assertEqual(status, 2, text)
        self.assertIn("unknown check 'density'", text)
        self.assertNotIn("inside closed tap rings", text)

    def test_malformed_argument(self):
        for argument in ("switch", ":guard", "switch:"):
            status, text = self.run_rings("sky130", argument)
            self.assertEqual(status, 2, text)
            self.assertIn("is not CELL:CHECK", text)

    def test_no_requests(self):
        status, text = self.run_rings("sky130")
        self.assertEqual(status, 2, text)


if __name__ == "__main__":
    unittest.main()
