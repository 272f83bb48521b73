import klayout.db as db

from ibdual.rules import load

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


class LayoutError(Exception):
    pass


class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def center_x(self):
        return (self.left + self.right) // 2

    @property
    def center_y(self):
        return (self.bottom + self.top) // 2

    def __repr__(self):
        return f"Box({self.left}, {self.bottom}, {self.right}, {self.top})"


class Template:
    """An ibdual row cell on the template, drawn in nm."""

    def __init__(self, name, sites, rules=None):
        self.rules = rules or load()
        nm = self.rules.nm
        self.name = name
        self.sites = sites
        self.site = nm("site_width")
        self.width = sites * self.site
        self.height = nm("row_height")

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

        # vertical stack from VSS to VDD
        self.tap_half = nm("rail_tap_width") // 2
        self.nmos_bottom = self.tap_half + nm("vss_tap_to_nmos")
        self.nwell_edge = nm("nwell_edge")
        self.mid_p_top = self.nwell_edge - nm("mid_ptap_to_nwell")
        self.mid_p_bottom = self.mid_p_top - nm("mid_strip_width")
        self.nmos_top = self.mid_p_bottom - nm("nmos_to_mid_ptap")
        self.mid_n_bottom = self.nwell_edge + nm("nwell_to_mid_ntap")
        self.mid_n_top = self.mid_n_bottom + nm("mid_strip_width")
        self.pmos_bottom = self.mid_n_top + nm("mid_ntap_to_pmos")
        self.pmos_top = self.height - self.tap_half - nm("pmos_to_vdd_tap")
        if self.nmos_top <= self.nmos_bottom or self.pmos_top <= self.pmos_bottom:
            raise LayoutError("the rule table leaves no room for devices")

        # poly contact bands between each device region and its mid strip
        pad = nm("Cnt_a") + 2 * nm("Cnt_d")
        self.poly_pad = pad
        self.n_pad_top = self.mid_p_bottom - nm("Gat_d")
        self.p_pad_bottom = self.mid_n_top + nm("Gat_d")

        # keep-outs from the side edges
        self.side_half = nm("side_strip_width") // 2
        self.side_psd = self.side_half + nm("side_strip_psd")
        self.pmos_psd_inset = max(nm("pSD_b") // 2, self.side_half + nm("pSD_d1"))
        self.nmos_activ_inset = self.side_psd + nm("pSD_d")
        self.ngate_inset = self.side_psd + nm("pSD_j")
        self.pmos_activ_inset = self.pmos_psd_inset + nm("pSD_c")
        self.pgate_inset = self.pmos_psd_inset + nm("pSD_i")

        self.draw_frame()

    # drawing primitives

    def box(self, layer, left, bottom, right, top):
        if left >= right or bottom >= top:
            raise LayoutError(f"{self.name}: empty {layer} box {left} {bottom} {right} {top}")
        self.cell.shapes(self.layer[layer]).insert(db.Box(left, bottom, right, top))
        return Box(left, bottom, right, top)

    def contact(self, x, y):
        half = self.rules.nm("Cnt_a") // 2
        return self.box("Cont", x - half, y - half, x + half, y + half)

    def metal(self, left, bottom, right, top):
        return self.box("Metal1", left, bottom, right, top)

    # template frame

    def draw_frame(self):
        nm = self.rules.nm
        width, height, side = self.width, self.height, self.side_half
        self.box("prBoundary", 0, 0, width, height)

        rail = nm("rail_width") // 2
        self.vss_rail = self.metal(0, -rail, width, rail)
        self.vdd_rail = self.metal(0, height - rail, width, height + rail)

        # NMOS ring, p+
        tap = self.tap_half
        self.box("Activ", -side, -tap, width + side, tap)
        self.box("Activ", -side, -tap, side, self.mid_p_top)
        self.box("Activ", width - side, -tap, width + side, self.mid_p_top)
        self.box("Activ", -side, self.mid_p_bottom, width + side, self.mid_p_top)

        # PMOS ring, n+
        self.box("Activ", -side, height - tap, width + side, height + tap)
        self.box("Activ", -side, self.mid_n_bottom, side, height + tap)
        self.box("Activ", width - side, self.mid_n_bottom, width + side, height + tap)
        self.box("Activ", -side, self.mid_n_bottom, width + side, self.mid_n_top)

        pitch = nm("tap_contact_pitch")
        for index in range(width // pitch):
            x = pitch // 2 + index * pitch
            self.contact(x, 0)
            self.contact(x, height)

        # pSD over the p+ ring, its mid band held to pSD_a
        psd_rail = tap + nm("psd_past_rail_tap")
        psd_mid_bottom = self.mid_p_bottom - nm("pSD_c1")
        psd_mid_top = max(self.mid_p_top + nm("pSD_c1"), psd_mid_bottom + nm("pSD_a"))
        reach = self.side_psd
        self.box("pSD", -reach, -psd_rail, width + reach, psd_rail)
        self.box("pSD", -reach, -psd_rail, reach, psd_mid_top)
        self.box("pSD", width - reach, -psd_rail, width + reach, psd_mid_top)
        self.box("pSD", -reach, psd_mid_bottom, width + reach, psd_mid_top)
        self.psd_mid_top = psd_mid_top

        self.pmos_psd = Box(self.pmos_psd_inset, self.mid_n_top + nm("pSD_d1"),
                            width - self.pmos_psd_inset, height - psd_rail)

        nwell_side = side + nm("NW_e")
        self.box("NWell", -nwell_side, self.nwell_edge, width + nwell_side, height + nm("nwell_past_vdd"))

    def pmos_implant(self):
        """pSD over the PMOS region, drawn by cells that hold PMOS."""
        psd = self.pmos_psd
        return self.box("pSD", psd.left, psd.bottom, psd.right, psd.top)

    # devices

    def nmos_activ(self, left, right, width):
        if left < self.nmos_activ_inset or right > self.width - self.nmos_activ_inset:
            raise LayoutError(f"{self.name}: NMOS Activ {left}..{right} too near a side strip")
        if self.nmos_bottom + width > self.nmos_top:
            raise LayoutError(f"{self.name}: NMOS width {width} above the template's {self.nmos_top - self.nmos_bottom}")
        return self.box("Activ", left, self.nmos_bottom, right, self.nmos_bottom + width)

    def pmos_activ(self, left, right, width):
        if left < self.pmos_activ_inset or right > self.width - self.pmos_activ_inset:
            raise LayoutError(f"{self.name}: PMOS Activ {left}..{right} too near a side strip")
        if self.pmos_top - width < self.pmos_bottom:
            raise LayoutError(f"{self.name}: PMOS width {width} above the template's {self.pmos_top - self.pmos_bottom}")
        return self.box("Activ", left, self.pmos_top - width, right, self.pmos_top)

    def contact_column(self, x, low, high):
        """As many contacts at x as fit between low and high, centred on the grid; returns the Metal1 box that covers them."""
        nm = self.rules.nm
        size, space, endcap = nm("Cnt_a"), nm("Cnt_b"), nm("M1_c1")
        grid = nm("grid")
        room = high - low
        count = (room + space) // (size + space)
        if count < 1:
            raise LayoutError(f"{self.name}: no room for a contact at {x} between {low} and {high}")
        span = count * size + (count - 1) * space
        first = low + (room - span) // 2 // grid * grid + size // 2
        for index in range(count):
            self.contact(x, first + index * (size + space))
        half = size // 2
        return Box(x - half, first - half - endcap, x + half, first + (count - 1) * (size + space) + half + endcap)

    def sd_contacts(self, activ, x):
        """A column of contacts on a source or drain at x; returns the Metal1 box that covers it."""
        enclosure, half = self.rules.nm("Cnt_c"), self.rules.nm("Cnt_a") // 2
        if x - half - enclosure < activ.left or x + half + enclosure > activ.right:
            raise LayoutError(f"{self.name}: contact at {x} outside its Activ")
        return self.contact_column(x, activ.bottom + enclosure, activ.top - enclosure)

    def gate(self, kind, x, activ, pad_x=None):
        """Gate poly at x across activ, out to a poly contact at pad_x in the band on the mid-strip side.

        Returns the contact's Metal1 landing box."""
        nm = self.rules.nm
        half = nm("Gat_a") // 2
        endcap = nm("Gat_c")
        pad = self.poly_pad
        pad_x = x if pad_x is None else pad_x
        if kind == "n":
            if x - half < self.ngate_inset or x + half > self.width - self.ngate_inset:
                raise LayoutError(f"{self.name}: NMOS gate at {x} too near a side strip")
            pad_top = self.n_pad_top
            pad_bottom = pad_top - pad
            if pad_bottom - activ.top < nm("Cnt_e") - nm("Cnt_d"):
                raise LayoutError(f"{self.name}: NMOS Activ too near its poly contact")
            self.box("GatPoly", x - half, activ.bottom - endcap, x + half, pad_top)
        else:
            if x - half < self.pgate_inset or x + half > self.width - self.pgate_inset:
                raise LayoutError(f"{self.name}: PMOS gate at {x} too near a side strip")
            pad_bottom = self.p_pad_bottom
            pad_top = pad_bottom + pad
            if activ.bottom - pad_top < nm("Cnt_e") - nm("Cnt_d"):
                raise LayoutError(f"{self.name}: PMOS Activ too near its poly contact")
            self.box("GatPoly", x - half, pad_bottom, x + half, activ.top + endcap)
        self.box("GatPoly", min(x - half, pad_x - pad // 2), pad_bottom, max(x + half, pad_x + pad // 2), pad_top)
        center = (pad_bottom + pad_top) // 2
        self.contact(pad_x, center)
        size = nm("Cnt_a")
        return Box(pad_x - size // 2, center - size // 2, pad_x + size // 2, center + size // 2)

    def strap_to_rail(self, landing, rail):
        """Metal1 from a contact column straight to a rail."""
        if rail == "VSS":
            return self.metal(landing.left, 0, landing.right, landing.top)
        return self.metal(landing.left, landing.bottom, landing.right, self.height)

    def column(self, index):
        """x of Metal2 column index, counted from the left edge."""
        return self.site // 2 + index * self.site

    # pins and output

    def pin(self, name, box):
        self.cell.shapes(self.layer["Metal1.pin"]).insert(db.Box(box.left, box.bottom, box.right, box.top))
        self.label(name, box)

    def label(self, name, box):
        """A net name on Metal1 with no pin, for benches that probe an inner node."""
        x, y = box.center_x // 5 * 5, box.center_y // 5 * 5
        self.cell.shapes(self.layer["Metal1.text"]).insert(db.Text(name, db.Trans(x, y)))

    def power_pins(self):
        self.pin("VSS", self.vss_rail)
        self.pin("VDD", self.vdd_rail)

    def write(self, path):
        self.layout.write(str(path))
