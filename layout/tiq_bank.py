#!/usr/bin/env python3
"""Draws the quantizer bank tiq_bank with the kit's PCells, from the size table in spice/tiq_bank.py."""

import argparse
import importlib.util
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

LEVELS = range(1, 16)

# gds layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
NWELL = (31, 0)
PSD = (14, 0)

# band between the rows, nm above the nmos active
STRAP = 180
GATE_Q = 620
GATE_VIN = 1120
BAND = 1790

# spacings and widths in nm
LINE = 160
GAP = 400
VIN_WIDTH = 600
SOURCE_WIDTH = 300
TIE_GAP = 300
WELL_TIE_GAP = 500
END_TIE = 780
END_GAP = 1000
LATCH_UP = 20000

# Each rail is 2 um of Metal1 and 2 um of Metal2 with vias between them. At 1 and 2 mA/um
# (SG13G2 Process Specification, Maximum Current Densities) that is 6 mA from either end,
# over seven times the bank's 0.8 mA at mid-scale.
RAIL = 2000
RAIL_VIAS = 3
VIA_PITCH = 410
PTAP = 780
NTAP = 1000


def load_table(path):
    spec = importlib.util.spec_from_file_location("bank_table", path)
    table = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(table)
    return table


def on_grid(um, step_nm):
    nm = um * 1000
    return abs(nm - round(nm)) < 1e-6 and round(nm) % step_nm == 0


def size_problems(table):
    problems = []
    for k in LEVELS:
        for name, *_, width, length, fingers in table.devices(k):
            if not (on_grid(width, 5) and on_grid(length, 5)):
                problems.append(f"{name}: finger width {width} um or length {length} um is off the kit's 5 nm grid")
            elif width < 0.3 and not on_grid(width, 10):
                # the PCell would draw this finger without contacts
                problems.append(f"{name}: finger width {width} um is under 0.3 um and no multiple of 10 nm")
            if width < 0.15 or length < 0.13:
                problems.append(f"{name}: {width} by {length} um is under the kit's 0.15 by 0.13 um")
            if int(fingers) != fingers or fingers < 1:
                problems.append(f"{name}: {fingers} fingers")
    return problems


def on_grid_nm(nm):
    return 5 * round(nm / 5)


def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("tiq_bank: PDK_ROOT is not set")
    python = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]

    # The library prints a warning on standard output for each PCell when psutil is
    # missing, which it needs only to read the process tree. Its import is kept quiet.
    sys.stdout.flush()
    saved = os.dup(1)
    with open(os.devnull, "w") as quiet:
        os.dup2(quiet.fileno(), 1)
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            os.dup2(saved, 1)
            os.close(saved)


def mos_params(size):
    width, length, fingers = size
    return {"w": f"{width * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}


class Device:
    """A transistor variant: its active's size, and its stripes and fingers as x spans from the active's left edge."""

    def __init__(self, layout, kind, size):
        self.cell = layout.create_cell(kind, "SG13_dev", mos_params(size))
        active = self.region(layout, ACTIV).bbox()
        self.origin = (active.left, active.bottom)
        self.width, self.height = active.width(), active.height()
        self.stripes = self.spans(layout, METAL1)
        self.fingers = self.spans(layout, GATPOLY)

    def region(self, layout, layer):
        return db.Region(self.cell.begin_shapes_rec(layout.layer(*layer)))

    def spans(self, layout, layer):
        unique = {(shape.bbox().left, shape.bbox().right) for shape in self.region(layout, layer).each()}
        return [(left - self.origin[0], right - self.origin[0]) for left, right in sorted(unique)]


class Bank:
    def __init__(self, table):
        self.table = table
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tiq_bank")
        self.devices = {}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, pin):
        self.box(layer, *pin)
        x, y = on_grid_nm((pin[0] + pin[2]) // 2), on_grid_nm((pin[1] + pin[3]) // 2)
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    def pcell(self, kind, params, x, y):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def device(self, kind, size):
        if (kind, size) not in self.devices:
            self.devices[(kind, size)] = Device(self.layout, kind, size)
        return self.devices[(kind, size)]

    def mos(self, kind, size, x, name):
        """Places a transistor with its active's inner edge on the band; returns its stripes, fingers and outer edge."""
        device = self.device(kind, size)
        bottom = -device.height if kind == "nmos" else BAND
        where = db.Trans(x - device.origin[0], bottom - device.origin[1])
        self.top.insert(db.CellInstArray(device.cell.cell_index(), where), self.layout.properties_id([[1, name]]))
        stripes = [(x + left, x + right) for left, right in device.stripes]
        fingers = [(x + left, x + right) for left, right in device.fingers]
        outer = bottom if kind == "nmos" else bottom + device.height
        return stripes, fingers, outer

    def sources(self, stripes, outer):
        """Stripes joined to the rail outside their row. The PCell's own stripe may stop short of a narrow active's edge."""
        rail, inner = (self.vss[1], 0) if outer <= 0 else (self.vq[0], BAND)
        for left, right in stripes:
            middle = (left + right) // 2
            self.box(METAL1, left, min(outer, inner), right, max(outer, inner))
            self.box(METAL1, middle - SOURCE_WIDTH // 2, min(outer, rail), middle + SOURCE_WIDTH // 2, max(outer, rail))

    def gate(self, x, y, fingers, top_layer):
        self.pcell("via_stack", {"b_layer": "GatPoly", "t_layer": top_layer, "vn_columns": 1, "vn_rows": 1}, x, y)
        self.box(GATPOLY, min(x - 150, fingers[0]), y - 150, max(x + 150, fingers[1]), y + 150)

    def pair(self, x, sizes, gate_y, names):
        """One stage in both rows: fingers joined on gate_y, sources to the rails, drains to a line at its right."""
        n_stripes, n_fingers, n_outer = self.mos("nmos", sizes[0], x, names[0])
        p_stripes, p_fingers, p_outer = self.mos("pmos", sizes[1], x, names[1])
        line = max(n_stripes[-1], p_stripes[-1])

        # sources out, drains in
        for stripes, outer, strap in ((n_stripes, n_outer, STRAP), (p_stripes, p_outer, BAND - STRAP - LINE)):
            self.sources(stripes[0::2], outer)
            drains = stripes[1::2]
            for left, right in drains:
                self.box(METAL1, left, min(outer, strap), right, max(outer, strap + LINE))
            self.box(METAL1, drains[0][0], strap, line[1], strap + LINE)
        self.box(METAL1, line[0], STRAP, line[1], BAND - STRAP)

        # gates
        for left, right in n_fingers:
            self.box(GATPOLY, left, 0, right, gate_y)
        for left, right in p_fingers:
            self.box(GATPOLY, left, gate_y, right, BAND)
        fingers = n_fingers + p_fingers
        return line, (min(left for left, _ in fingers), max(right for _, right in fingers))

    def dummy(self, x, sizes):
        """An nmos tied to VSS and a pmos tied to VQ at every terminal, so that LVS drops them."""
        right = x
        for kind, size, name, gate_y in (("nmos", sizes[0], "dummy_n", GATE_Q), ("pmos", sizes[1], "dummy_p", GATE_VIN)):
            stripes, fingers, outer = self.mos(kind, size, x, name)
            inner = 0 if kind == "nmos" else BAND
            self.sources(stripes, outer)
            self.box(METAL1, stripes[0][0], min(inner, gate_y), stripes[0][1], max(inner, gate_y))
            for left, finger_right in fingers:
                self.box(GATPOLY, left, min(inner, gate_y), finger_right, max(inner, gate_y))
            self.gate((stripes[0][0] + stripes[0][1]) // 2, gate_y, (fingers[0][0], fingers[-1][1]), "Metal1")
            right = max(right, x + self.device(kind, size).width)
        return right

    def draw(self):
        table = self.table
        levels = {k: [(name, "nmos" if model.endswith("nmos") else "pmos", (width, length, fingers))
                      for name, model, *_, width, length, fingers in table.devices(k)] for k in LEVELS}

        # the rows' heights place the rails
        n_height = max(self.device(kind, size).height for k in LEVELS for _, kind, size in levels[k] if kind == "nmos")
        p_height = max(self.device(kind, size).height for k in LEVELS for _, kind, size in levels[k] if kind == "pmos")
        self.vss = (-n_height - TIE_GAP - RAIL, -n_height - TIE_GAP)
        self.vq = (BAND + p_height + WELL_TIE_GAP, BAND + p_height + WELL_TIE_GAP + RAIL)
        ptap_bottom = self.vss[0] + (RAIL - PTAP) // 2
        ntap_bottom = self.vq[0] + (RAIL - NTAP) // 2

        # the tie rows must reach across every active (LU.a, LU.b)
        if -(ptap_bottom + PTAP) >= LATCH_UP or ntap_bottom - BAND >= LATCH_UP:
            sys.exit(f"tiq_bank: a {n_height / 1000} um nmos or {p_height / 1000} um pmos puts the far edge of its row 20 um or more from the tie row")

        left = 0
        first = x = END_TIE + END_GAP
        x = self.dummy(x, table.QUANTIZERS[1]) + GAP
        vin_pads = []

        for k in LEVELS:
            (qn, _, quantizer_n), (qp, _, quantizer_p), (fn, _, inverter_n), (fp, _, inverter_p) = levels[k]

            # quantizer, its gates on VIN
            q_line, fingers = self.pair(x, (quantizer_n, quantizer_p), GATE_VIN, (qn, qp))
            vin_x = q_line[0] - 360
            self.gate(vin_x, GATE_VIN, fingers, "Metal2")
            self.box(METAL1, vin_x - 160, GATE_VIN - 150, vin_x + 160, GATE_VIN + 150)
            vin_pads.append(vin_x)
            self.top.shapes(self.layout.layer(*METAL1_TEXT)).insert(db.Text(f"q{k}", db.Trans(q_line[0] + LINE // 2, BAND // 2)))

            # feed-forward inverter, its gates on q
            x = q_line[1] + GAP
            t_line, fingers = self.pair(x, (inverter_n, inverter_p), GATE_Q, (fn, fp))
            q_x = q_line[0] + 240
            self.gate(q_x, GATE_Q, (q_x, fingers[1]), "Metal1")
            self.box(METAL1, q_line[0], GATE_Q - 80, q_x + 130, GATE_Q + 80)
            self.label(METAL1_PIN, f"T{k}", (t_line[0], STRAP, t_line[1], BAND - STRAP))
            x = t_line[1] + GAP

        last = self.dummy(x, table.QUANTIZERS[15])
        right = last + END_GAP + END_TIE

        # VIN straight along the quantizers' gates
        vin = (vin_pads[0] - 200, GATE_VIN - VIN_WIDTH // 2, vin_pads[-1] + 200, GATE_VIN + VIN_WIDTH // 2)
        self.box(METAL2, *vin)
        self.label(METAL2_PIN, "VIN", vin)

        # substrate tie row under VSS, and a tie at each end that reaches the rail apart from it
        self.pcell("ptap1", {"w": f"{(right - left) / 1000:.3f}u", "l": f"{PTAP / 1000:.3f}u"}, left, ptap_bottom)
        end_bottom = self.vss[1] - 200
        for end in (left, right - END_TIE):
            self.pcell("ptap1", {"w": f"{END_TIE / 1000:.3f}u", "l": f"{(-TIE_GAP - end_bottom) / 1000:.3f}u"}, end, end_bottom)

        # well tie row under VQ, one well over the pmos row
        self.pcell("ntap1", {"w": f"{(last - first + 200) / 1000:.3f}u", "l": f"{NTAP / 1000:.3f}u"}, first - 100, ntap_bottom)
        self.box(NWELL, first - 340, BAND - 310, last + 340, ntap_bottom + NTAP + 240)

        # one implant over the pmos row, since pmos of unlike heights side by side leave narrow notches in their own
        self.box(PSD, first - 180, BAND - 300, last + 180, self.vq[0] - WELL_TIE_GAP + 300)

        # rails
        columns = (right - left - 200) // VIA_PITCH
        for name, (bottom, top) in (("VSS", self.vss), ("VQ", self.vq)):
            self.box(METAL1, left, bottom, right, top)
            self.box(METAL2, left, bottom, right, top)
            self.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": columns, "vn_rows": RAIL_VIAS},
                       on_grid_nm((left + right) // 2), on_grid_nm((bottom + top) // 2))
            self.label(METAL2_PIN, name, (left, bottom, right, top))
        return self.layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "layout", "tiq_bank.gds"))
    parser.add_argument("--table", default=os.path.join(ROOT, "spice", "tiq_bank.py"), help="size table and device list")
    args = parser.parse_args()

    table = load_table(args.table)
    problems = size_problems(table)
    if problems:
        sys.exit("tiq_bank: sizes that cannot be drawn:\n" + "\n".join(problems))

    kit_library()
    layout = Bank(table).draw()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
