# ----------------------------------------------------------------------------
# draw.py    Drawing primitives for the Cestor slices
# ----------------------------------------------------------------------------
import math

import klayout.db as db

from cestor import kit, template

DBU = 0.001
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def units(value):
    return int(round(snap(value) / DBU))


def gate_pitch(length):
    """Centre-to-centre distance of the gates of one Activ, a contact between each pair."""
    return kit.rule("Cnt.a") + 2 * kit.rule("Cnt.f") + length


def activ_length(fingers, length):
    """Length along x of the Activ that Slice.mos draws."""
    return 2 * kit.rule("Cnt.c") + kit.rule("Cnt.a") + fingers * gate_pitch(length)


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)


def psd_side_clearance():
    """Least distance from a side for pSD that does not reach past it."""
    return kit.rule("pSD.b") + template.PSD_SIDE_OVERHANG


class Slice:
    """One row cell on CoreSite, drawn from its lower left corner."""

    def __init__(self, name, sites, layout=None):
        if sites < 1:
            raise ValueError(f"{name}: a slice needs at least one site")
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.width = round(sites * template.SITE_WIDTH, 3)
        self.pins = {}
        self.tubs = []

    # -------------------------------------------------------- shapes ---

    def index(self, name):
        number, datatype = kit.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"{self.name}: empty {name} box at ({x0}, {y0})")
        shape = db.Box(units(x0), units(y0), units(x1), units(y1))
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def text(self, name, string, x, y):
        self.cell.shapes(self.index(name)).insert(db.Text(string, db.Trans(units(x), units(y))))

    def pin(self, metal, net, x0, y0, x1, y1):
        """Metal, its pin purpose and a label, as the kit's cells carry them."""
        if metal == "Metal2":
            template.check_metal2(x0, y0, x1, y1, net)
        self.box(metal, x0, y0, x1, y1)
        self.box(metal + ".pin", x0, y0, x1, y1)
        self.text(metal + ".text", net, (x0 + x1) / 2, (y0 + y1) / 2)
        self.pins.setdefault(net, []).append((metal, (x0, y0, x1, y1)))

    # --------------------------------------------------------- frame ---

    def frame(self, nwell=True, ntap=True):
        width, height = self.width, template.ROW_HEIGHT
        self.box("prBoundary.boundary", 0, 0, width, height)
        self.pin("Metal1", "VSS", 0, template.VSS_RAIL[0], width, template.VSS_RAIL[1])
        self.pin("Metal1", "VDD", 0, template.VDD_RAIL[0], width, template.VDD_RAIL[1])

        # substrate tap under VSS
        self.box("Activ", 0, template.PTAP_ACTIV[0], width, template.PTAP_ACTIV[1])
        overhang = template.PSD_SIDE_OVERHANG
        self.box("pSD", -overhang, template.PTAP_PSD[0], width + overhang, template.PTAP_PSD[1])
        self.contact_row(0, width, 0.0, rail=True)

        if ntap:
            self.box("Activ", 0, template.NTAP_ACTIV[0], width, template.NTAP_ACTIV[1])
            self.contact_row(0, width, height, rail=True)
        if nwell:
            side = template.NWELL_SIDE_OVERHANG
            self.box("NWell", -side, template.NWELL_BOTTOM, width + side, height + template.NWELL_OVERHANG)

    def contact_row(self, x0, x1, y, rail=False):
        """Contacts along a rail, centred on the site grid so that abutted rows agree."""
        size = kit.rule("Cnt.a")
        pitch = template.SITE_WIDTH
        x = template.SITE_WIDTH / 2
        while x + size / 2 <= x1 - 0.08 + 1e-9:
            if x - size / 2 >= x0 + 0.08 - 1e-9:
                self.box("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            x += pitch

    # ------------------------------------------------------ contacts ---

    def contact_column(self, x, y0, y1, metal=True):
        """Centred column of contacts filling y0..y1 of an Activ; returns its Metal1 span."""
        size, space = kit.rule("Cnt.a"), kit.rule("Cnt.b")
        count = max(1, int(math.floor((y1 - y0 - size) / (size + space) + 1e-9)) + 1)
        used = count * size + (count - 1) * space
        if used > y1 - y0 + 1e-9:
            raise ValueError(f"{self.name}: no room for a contact between y = {y0} and {y1}")
        start = snap(y0 + (y1 - y0 - used) / 2)
        for k in range(count):
            y = start + k * (size + space)
            self.box("Cont", x - size / 2, y, x + size / 2, y + size)
        top = start + used
        endcap = kit.rule("M1.c1")
        span = (snap(start - endcap), snap(top + endcap))
        if metal:
            self.box("Metal1", x - size / 2, span[0], x + size / 2, span[1])
        return span

    def poly_contact(self, x, y):
        """Contact on a GatPoly pad centred at (x, y), with its Metal1 cover."""
        size, enclosure = kit.rule("Cnt.a"), kit.rule("Cnt.d")
        half = size / 2 + enclosure
        self.box("GatPoly", x - half, y - half, x + half, y + half)
        self.box("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        cover = size / 2 + kit.rule("M1.c1")
        self.box("Metal1", x - size / 2, y - cover, x + size / 2, y + cover)

    def via1(self, x, y, vertical_metal2=True):
        size = kit.rule("V1.a")
        self.box("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        endcap = kit.rule("V1.c1")
        side = kit.rule("V1.c")
        self.box("Metal1", x - size / 2 - side, y - size / 2 - endcap, x + size / 2 + side, y + size / 2 + endcap)

    # --------------------------------------------------- transistors ---

    def mos(self, kind, x0, y0, width, length, fingers, nets, thick=False):
        """A row of gates on one Activ; nets name the diffusion columns from the left.

        Returns a dict with the column centres ('columns'), gate spans ('gates') and
        the Activ box.  The caller draws the gate poly ends and the wiring.
        """
        if len(nets) != fingers + 1:
            raise ValueError(f"{self.name}: {fingers} fingers need {fingers + 1} diffusion nets, got {len(nets)}")
        size = kit.rule("Cnt.a")
        enclosure = kit.rule("Cnt.c")
        to_gate = kit.rule("Cnt.f")
        shortest = kit.rule("Gat.a3" if thick and kind == "n" else "Gat.a4" if thick else "Gat.a")
        if length < shortest - 1e-9:
            raise ValueError(f"{self.name}: gate length {length} um is under the kit's {shortest} um")
        if width < kit.rule("Act.a") - 1e-9:
            raise ValueError(f"{self.name}: width {width} um is under the kit's Activ width")
        pitch = gate_pitch(length)
        x1 = x0 + activ_length(fingers, length)
        y1 = y0 + width
        activ = (snap(x0), snap(y0), snap(x1), snap(y1))
        self.box("Activ", *activ)

        columns, gates = [], []
        x = x0 + enclosure + size / 2
        for k in range(fingers + 1):
            columns.append((snap(x), nets[k]))
            if k < fingers:
                gate = x + size / 2 + to_gate
                gates.append((snap(gate), snap(gate + length)))
            x += pitch

        spans = {}
        for x, net in columns:
            spans[x] = self.contact_column(x, y0 + enclosure, y1 - enclosure)

        endcap = kit.rule("Gat.c")
        for gx0, gx1 in gates:
            self.box("GatPoly", gx0, y0 - endcap, gx1, y1 + endcap)

        if kind == "p":
            pgate = kit.rule("pSD.i1" if thick else "pSD.i")
            side = kit.rule("pSD.c")
            self.box("pSD", x0 - side, y0 - pgate, x1 + side, y1 + pgate)
        if thick:
            over = max(kit.rule("TGO.a"), kit.rule("TGO.c"))
            oxide = (x0 - kit.rule("TGO.a"), y0 - over, x1 + kit.rule("TGO.a"), y1 + over)
            self.inside_half_space(oxide, kit.rule("TGO.e"), "ThickGateOx")
            self.box("ThickGateOx", *oxide)
        return {"columns": columns, "gates": gates, "activ": activ, "spans": spans}

    def gate_contact_below(self, gate, activ_y0, net, pin_bottom):
        """Poly contact under a gate of an Activ starting at activ_y0, with a Metal1 pin down to pin_bottom."""
        size = kit.rule("Cnt.a")
        drop = max(kit.rule("Cnt.e"), kit.rule("Gat.d") + kit.rule("Cnt.d")) + size / 2
        x, y = snap((gate[0] + gate[1]) / 2), snap(activ_y0 - drop)
        self.box("GatPoly", gate[0], y, gate[1], activ_y0)
        self.poly_contact(x, y)
        top = y + size / 2 + kit.rule("M1.c1")
        self.pin("Metal1", net, x - size / 2, pin_bottom, x + size / 2, top)

    # ----------------------------------------------------------- tub ---

    def tub(self, activ_x0, activ_x1, nbulay_x0=None, nbulay_x1=None):
        """Isolated p-well over nBuLay for the iso Activ from activ_x0 to activ_x1.

        The NWell drawn so far is opened over the well and carried down over the
        nBuLay as a closed ring.  Returns the nBuLay and hole boxes.
        """
        clearance = max(template.TUB_RING_ACTIV_CLEARANCE, kit.rule("nmosi.c"))
        ring = max(template.TUB_RING_WIDTH, kit.rule("nmosi.d"))
        activ_y0, activ_y1 = template.ISO_ACTIV_SPAN
        y0, y1 = template.NBULAY_SPAN
        x0 = snap(activ_x0 - clearance - ring) if nbulay_x0 is None else nbulay_x0
        x1 = snap(activ_x1 + clearance + ring) if nbulay_x1 is None else nbulay_x1

        # template and kit limits
        side = template.NBULAY_SIDE_CLEARANCE
        if x0 < side - 1e-6 or x1 > self.width - side + 1e-6:
            raise ValueError(f"{self.name}: nBuLay from x = {x0} to {x1} is within {side} um of a side")
        for low, high, what, least in ((x0, activ_x0, "left", ring), (activ_x1, x1, "right", ring),
                                       (y0, activ_y0, "bottom", kit.rule("nmosi.d")),
                                       (activ_y1, y1, "top", ring)):
            if high - low < kit.rule("nmosi.b") - 1e-6:
                raise ValueError(f"{self.name}: nBuLay encloses the iso Activ by {high - low:.3f} um on the {what}")
            if high - low - clearance < least - 1e-6:
                raise ValueError(f"{self.name}: NWell ring is {high - low - clearance:.3f} um on the {what}, "
                                 f"under {least} um")

        nbulay = (x0, y0, x1, y1)
        hole = (snap(activ_x0 - clearance), snap(activ_y0 - clearance),
                snap(activ_x1 + clearance), snap(activ_y1 + clearance))
        self.box("nBuLay", *nbulay)

        # NWell ring: merge, open the hole, redraw as rectangles
        layer = self.index("NWell")
        well = db.Region(self.cell.shapes(layer))
        well += db.Region(db.Box(*(units(v) for v in nbulay)))
        well -= db.Region(db.Box(*(units(v) for v in hole)))
        well.merge()
        self.cell.shapes(layer).clear()
        for polygon in well.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                self.cell.shapes(layer).insert(piece.bbox())
        tub = {"nbulay": nbulay, "hole": hole}
        self.tubs.append(tub)
        return tub

    def tub_tap(self, x0, x1):
        """p+ body tap on the iso Activ rows; returns the Metal1 span of its contacts."""
        y0, y1 = template.ISO_ACTIV_SPAN
        self.box("Activ", x0, y0, x1, y1)
        side = kit.rule("pSD.c1")
        width = x1 - x0 + 2 * side
        # the tap is narrow, so pSD grows along the column to reach the kit's least pSD area
        reach = max(side, (kit.rule("pSD.k") / width - (y1 - y0)) / 2)
        reach = math.ceil(reach / GRID - 1e-9) * GRID
        self.box("pSD", x0 - side, y0 - reach, x1 + side, y1 + reach)
        enclosure = kit.rule("Cnt.c")
        return self.contact_column((x0 + x1) / 2, y0 + enclosure, y1 - enclosure)

    def check_thin_pplus(self):
        """Refuse thin p+ near a tub unless it lies wholly on a wide NWell and nBuLay band."""
        def shapes(name):
            return db.Region(self.cell.shapes(self.index(name)))

        nwell = shapes("NWell")
        thin = (shapes("Activ") & shapes("pSD") & nwell) - shapes("ThickGateOx")
        half = units(template.WIDE_BAND / 2)
        reach = units(template.THIN_PPLUS_NBULAY_CLEARANCE) - 1
        for tub in self.tubs:
            nbulay = db.Region(db.Box(*(units(v) for v in tub["nbulay"])))
            band = nwell & nbulay
            wide = band.sized(-half).sized(half) & band
            near = (thin - thin.inside(wide)).interacting(nbulay.sized(reach))
            if not near.is_empty():
                raise ValueError(f"{self.name}: thin p+ at {near.bbox().to_dtype(DBU)} is near a narrow tub band")

    # --------------------------------------------------------- sides ---

    def check_psd_sides(self):
        """Refuse pSD that stops short of a side by less than psd_side_clearance().

        The kit's cells carry pSD 0.07 um past their sides, so pSD of a slice
        either does the same or keeps pSD.b from that overhang.
        """
        clearance = psd_side_clearance()
        width = units(self.width)
        for polygon in db.Region(self.cell.shapes(self.index("pSD"))).merged().each():
            box = polygon.bbox()
            for gap, what in ((box.left, "left"), (width - box.right, "right")):
                if 0 < gap < units(clearance):
                    raise ValueError(f"{self.name}: pSD at {box.to_dtype(DBU)} is {gap * DBU:.3f} um "
                                     f"from the {what} side, under {clearance:.2f} um")

    def inside_half_space(self, box, space, name):
        """Keep a shape half its spacing rule inside the frame, so that any abutted copy keeps the rule."""
        margin = space / 2 - 1e-6
        x0, y0, x1, y1 = box
        if x0 < margin or y0 < margin or x1 > self.width - margin or y1 > template.ROW_HEIGHT - margin:
            raise ValueError(f"{self.name}: {name} {box} comes within {space / 2} um of the cell edge")

    # ---------------------------------------------------------- write ---

    def write(self, path):
        write_gds(self.layout, path)
