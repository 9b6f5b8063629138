"""Row-cell builder: template frame, device columns, contacts, li1 wiring and pins."""

from portage import template as template_module
from portage.geometry import Rect, Region
from portage.layout import Layout
from portage.sky130 import layers

CONTACT = 170
CONTACT_PITCH = 340
DIFF_ENCLOSURE = 60
DIFF_SIDE_ENCLOSURE = 40
LI_END_ENCLOSURE = 80
POLY_ENDCAP = 130
POLY_CONTACT_ENCLOSURE = 50
POLY_CONTACT_END_ENCLOSURE = 80
KINDS = ("logic", "tap")


class PinError(ValueError):
    pass


def contact_span(low, high, enclosure=DIFF_ENCLOSURE):
    """The longest contact strip that fits between low and high, centred, as (start, end)."""
    room = high - low - 2 * enclosure
    count = (room + CONTACT) // CONTACT_PITCH
    if count < 1:
        raise ValueError(f"no contact fits between {low} and {high}")
    length = count * CONTACT_PITCH - CONTACT
    start = low + (high - low - length) // 2
    start -= start % 5
    return start, start + length


class RowCell:
    def __init__(self, name, sites, kind="logic", template=None):
        if type(sites) is not int or sites < 1:
            raise ValueError(f"{name}: {sites!r} sites is not a whole number above zero")
        if kind not in KINDS:
            raise ValueError(f"{name}: kind {kind!r} is not one of {', '.join(KINDS)}")
        self.template = template or template_module.load()
        t = self.template
        self.width = sites * t.site_width
        self.height = t.height
        self.kind = kind
        self.layout = Layout(name, boundary=Rect(0, 0, self.width, self.height))
        self.substrate_labels = Region()
        self._frame()

    def _frame(self):
        t, w, h = self.template, self.width, self.height
        layout = self.layout
        metal = t.length("rails", "metal_width") // 2
        local = t.length("rails", "local_width") // 2
        half = t.length("rails", "contact_size") // 2
        for y, net in ((0, "VGND"), (h, "VPWR")):
            layout.paint("m1", Rect(0, y - metal, w, y + metal), net)
            layout.paint("li", Rect(0, y - local, w, y + local), net)
            x = t.length("rails", "contact_x_offset")
            while x + half <= w:
                layout.paint("mcon", Rect(x - half, y - half, x + half, y + half), net)
                x += t.length("rails", "contact_pitch")
        bottom = t.length("nwell", "bottom")
        side = t.length("nwell", "side_overhang")
        layout.paint("nwell", Rect(-side, bottom, w + side, h + t.length("nwell", "top_overhang")))
        if self.kind == "tap":
            keys = {"NSDM": ("tap_nsdm", "tap_edge_nsdm"), "PSDM": ("tap_psdm", "tap_edge_psdm")}
        else:
            keys = {"NSDM": ("nsdm",), "PSDM": ("psdm",)}
        for hint, names in keys.items():
            for name in names:
                low, high = t.span("implants", name)
                layout.hint(hint, Rect(0, low, w, high))
        layout.hint("STDCELL", Rect(0, 0, w, h))

    def rail_labels(self, vgnd_port, vpwr_port):
        metal = self.template.length("rails", "metal_width") // 2
        w, h = self.width, self.height
        self.layout.label("m1", Rect(0, -metal, w, metal), "VGND", vgnd_port, "inout", "ground")
        self.layout.label("m1", Rect(0, h - metal, w, h + metal), "VPWR", vpwr_port, "inout", "power")

    def body_labels(self, vnb_port, vpb_port):
        t = self.template
        half = CONTACT // 2
        x = t.track_x(0)
        vnb = Rect(x - half, -half, x + half, half)
        self.substrate_labels = self.substrate_labels | Region([vnb])
        self.pending_vnb = (vnb, vnb_port)
        self.layout.label("nwell", Rect(x - half, self.height - half, x + half, self.height + half), "VPB", vpb_port, "inout", "power")

    def paint(self, type_name, rect, net=None):
        self.layout.paint(type_name, rect, net)

    def contact_strip(self, contact_type, x_center, low, high, net, enclosure=DIFF_ENCLOSURE, li_low=None, li_high=None):
        """A vertical contact strip on diffusion, with its li1 strip; li1 may run on to li_low or li_high."""
        start, end = contact_span(low, high, enclosure)
        half = CONTACT // 2
        # one square a cut, as Magic reads contacts back: a strip 170 wide opens to nothing there
        for y in range(start, end, CONTACT_PITCH):
            self.paint(contact_type, Rect(x_center - half, y, x_center + half, y + CONTACT), net)
        bottom = start - LI_END_ENCLOSURE if li_low is None else li_low
        top = end + LI_END_ENCLOSURE if li_high is None else li_high
        self.paint("li", Rect(x_center - half, bottom, x_center + half, top), net)
        return start, end

    def poly_contact(self, x_center, y_center, net):
        """A poly contact with a poly pad 0.08 longer left and right and an li1 pad 0.08 longer up and down."""
        half = CONTACT // 2
        cut = Rect(x_center - half, y_center - half, x_center + half, y_center + half)
        pad = Rect(cut.x0 - POLY_CONTACT_END_ENCLOSURE, cut.y0 - POLY_CONTACT_ENCLOSURE,
                   cut.x1 + POLY_CONTACT_END_ENCLOSURE, cut.y1 + POLY_CONTACT_ENCLOSURE)
        self.paint("poly", Region([pad]) - Region([cut]), net)
        self.paint("pc", cut, net)
        self.paint("li", Rect(cut.x0, cut.y0 - LI_END_ENCLOSURE, cut.x1, cut.y1 + LI_END_ENCLOSURE), net)
        return pad

    def pin(self, name, port, x, y, direction, use="signal"):
        """A pin label on li1, centred on a track point that the net's li1 covers."""
        t = self.template
        if not t.on_track(x, y):
            raise PinError(f"{self.layout.name}: pin {name} at ({x}, {y}) is off the track grid")
        half = CONTACT // 2
        rect = Rect(x - half, y - half, x + half, y + half)
        net_li = self.layout.net_region("locali", name)
        if (Region([rect]) - net_li):
            raise PinError(f"{self.layout.name}: pin {name} at ({x}, {y}) is not on its own li1")
        self.layout.label("li", rect, name, port, direction, use)

    def finish(self):
        """Paint pwell by the read-in rule and place the VNB label on it."""
        drawn = self.layout.drawn
        diff = Region()
        for name in layers.expand("allnactivenontap,allpactivenontap"):
            diff = diff | drawn.get(name, Region())
        tap = Region()
        for name in layers.expand("allnactivetap,allpactivetap"):
            tap = tap | drawn.get(name, Region())
        nwell = drawn.get("nwell", Region())
        # painted as Magic reads it back; a pwell that reaches the n-well is refused by paint
        pwell = layers.pwell_rule(diff, tap, nwell, self.substrate_labels)
        if pwell:
            self.layout.paint("pwell", pwell)
        pending = getattr(self, "pending_vnb", None)
        if pending is not None:
            rect, port = pending
            self.layout.label("pwell", rect, "VNB", port, "inout", "ground")
        return self.layout
