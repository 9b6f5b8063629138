"""SKY130 layer tables: Magic drawn types, derived GDS layers, labels and the inverse derivation."""

from dataclasses import dataclass

from portage.geometry import Region, bloat_all, bloat_or, bridge, close, squares_grid


class LayerError(ValueError):
    pass


@dataclass(frozen=True)
class DrawnType:
    name: str
    planes: tuple[str, ...]
    residues: tuple[str, ...] = ()

    @property
    def is_contact(self):
        return bool(self.residues)


# drawn types, by plane, as the tech file's types and contact sections
DRAWN = {
    item.name: item
    for item in (
        DrawnType("nwell", ("well",)),
        DrawnType("pwell", ("well",)),
        DrawnType("ndiff", ("active",)),
        DrawnType("pdiff", ("active",)),
        DrawnType("nsd", ("active",)),
        DrawnType("psd", ("active",)),
        DrawnType("scnfet", ("active",)),
        DrawnType("scpfet", ("active",)),
        DrawnType("poly", ("active",)),
        DrawnType("ndc", ("active", "locali"), ("ndiff", "li")),
        DrawnType("pdc", ("active", "locali"), ("pdiff", "li")),
        DrawnType("nsc", ("active", "locali"), ("nsd", "li")),
        DrawnType("psc", ("active", "locali"), ("psd", "li")),
        DrawnType("pc", ("active", "locali"), ("poly", "li")),
        DrawnType("li", ("locali",)),
        DrawnType("mcon", ("locali", "metal1"), ("li", "m1")),
        DrawnType("m1", ("metal1",)),
        DrawnType("v1", ("metal1", "metal2"), ("m1", "m2")),
        DrawnType("m2", ("metal2",)),
    )
}

# aliases of the tech file, cut down to the drawn types above; "*t" is t with every contact that holds it
ALIASES = {
    "allnwell": "nwell",
    "allnfets": "scnfet",
    "allpfets": "scpfet",
    "allfets": "allnfets,allpfets",
    "allnactivenontap": "*ndiff,allnfets",
    "allpactivenontap": "*pdiff,allpfets",
    "allnactivetap": "*nsd",
    "allpactivetap": "*psd",
    "allpoly": "*poly,allfets",
    "allcont": "ndc,pdc,nsc,psc,pc",
    "allli": "*li",
    "allm1": "*m1",
    "allm2": "*m2",
}

# types that the tech file's statements name but no generator may paint; they add nothing
ABSENT = {
    "obswell", "pnp", "rpw", "dnwell", "isosub", "allactiveres", "pdiffres", "ndiffres",
    "xhrpoly", "uhrpoly", "xpc", "scpfethvt", "coreli", "rli", "rm1", "rm2",
}


def check_type(name):
    if name.startswith("mv") or name.startswith("*mv"):
        raise LayerError(f"{name}: thick-oxide types are not part of this library")
    if name not in DRAWN:
        raise LayerError(f"{name}: not a drawn type of the layer table")
    return DRAWN[name]


def expand(names):
    """Drawn types named by a comma list of types and aliases."""
    result = []
    for word in names.split(","):
        word = word.strip()
        if not word:
            continue
        if word.startswith("mv") or word.startswith("*mv"):
            raise LayerError(f"{word}: thick-oxide types are not part of this library")
        if word in ALIASES:
            found = expand(ALIASES[word])
        elif word.startswith("*"):
            base = word[1:]
            check_type(base)
            found = [base] + [t.name for t in DRAWN.values() if base in t.residues]
        elif word in ABSENT:
            found = []
        else:
            found = [check_type(word).name]
        result.extend(t for t in found if t not in result)
    return result


@dataclass(frozen=True)
class Derived:
    name: str
    gds: tuple[int, int] | None
    source: str
    steps: tuple[str, ...]
    cite: str


# derived mask layers in the order of cifoutput style gdsii; templayers have no GDS number
DERIVED = (
    Derived("CELLBOUND", None, "", ("boundary",), "templayer CELLBOUND"),
    Derived("BOUND", (235, 4), "CELLBOUND", (), "layer BOUND CELLBOUND"),
    Derived("NWELL", (64, 20), "allnwell", ("and-not pwell",), "layer NWELL allnwell"),
    Derived("DIFF", (65, 20), "allnactivenontap,allpactivenontap,allactiveres", (), "layer DIFF"),
    Derived("TAP", (65, 44), "allnactivetap,allpactivetap", (), "layer TAP"),
    Derived("basePSDM", None, "pdiffres", (
        "grow 15",
        "or xhrpoly,uhrpoly,xpc",
        "grow 110",
        "bloat-or allpactivetap * 125 allnactivenontap 0",
        "bloat-or allpactivenontap * 125 allnactivetap 0",
    ), "templayer basePSDM"),
    Derived("baseNSDM", None, "ndiffres", (
        "grow 125",
        "bloat-or allnactivetap * 125 allpactivenontap 0",
        "bloat-or allnactivenontap * 125 allpactivetap 0",
    ), "templayer baseNSDM"),
    Derived("extendPSDM", None, "basePSDM", ("bridge 380 380", "and-not baseNSDM"), "templayer extendPSDM"),
    Derived("PSDM", (94, 20), "basePSDM,extendPSDM", (
        "grow 185", "shrink 185", "close 265000", "mask-hints PSDM",
    ), "layer PSDM"),
    Derived("extendNSDM", None, "baseNSDM", ("bridge 380 380", "and-not basePSDM"), "templayer extendNSDM"),
    Derived("NSDM", (93, 44), "baseNSDM,extendNSDM", (
        "grow 185", "shrink 185", "close 265000", "mask-hints NSDM",
    ), "layer NSDM"),
    Derived("STDCELL", (81, 4), "scnfet", (
        "bloat-all scpfet,scpfethvt,scnfet CELLBOUND", "mask-hints STDCELL",
    ), "layer STDCELL"),
    Derived("POLY", (66, 20), "allpoly", (), "layer POLY"),
    Derived("CONT", (66, 44), "allcont", ("squares-grid 0 170 170",), "layer CONT allcont"),
    Derived("diffcutarea", None, "pdc,ndc,psc,nsc", ("grow 90",), "templayer diffcutarea"),
    Derived("NPC", (95, 20), "pc", (
        "squares-grid 0 170 170", "grow 100", "bridge 270 270", "and-not diffcutarea",
        "bridge 270 270", "grow 130", "shrink 130", "mask-hints NPC",
    ), "layer NPC pc"),
    Derived("LI", (67, 20), "allli", (), "layer LI"),
    Derived("MCON", (67, 44), "mcon", ("squares-grid 0 170 190",), "layer MCON"),
    Derived("MET1", (68, 20), "allm1", (), "layer MET1"),
    Derived("VIA1", (68, 44), "v1", ("squares-grid 55 150 170",), "layer VIA1"),
    Derived("MET2", (69, 20), "allm2", (), "layer MET2"),
)


@dataclass(frozen=True)
class LabelRule:
    types: str
    text: tuple[int, int]
    pin: tuple[int, int]
    cite: str


# label statements in tech-file order; a later statement that names a type takes its labels
LABEL_RULES = (
    LabelRule("allnwell", (64, 5), (64, 16), "layer WELLTXT, layer WELLPIN"),
    LabelRule("pwell", (64, 59), (122, 16), "layer SUBTXT, layer SUBPIN"),
    LabelRule("allnactivenontap,allpactivenontap", (65, 6), (65, 16), "layer DIFFTXT, layer DIFFPIN"),
    LabelRule("allnactivetap,allpactivetap", (65, 5), (65, 44), "layer TAPTXT, layer TAP"),
    LabelRule("allpoly", (66, 5), (66, 16), "layer POLYTXT, layer POLYPIN"),
    LabelRule("*li", (67, 5), (67, 16), "layer LITXT, layer LIPIN"),
    LabelRule("allm1", (68, 5), (68, 16), "layer MET1TXT, layer MET1PIN"),
    LabelRule("allm2", (69, 5), (69, 16), "layer MET2TXT, layer MET2PIN"),
)


def label_layers(type_name):
    """(text, pin) GDS layers that a label on this drawn type is written to."""
    check_type(type_name)
    found = None
    for rule in LABEL_RULES:
        if type_name in expand(rule.types):
            found = (rule.text, rule.pin)
    if found is None:
        raise LayerError(f"{type_name}: labels on this type have no GDS layer")
    return found


def _union(drawn, names):
    region = Region()
    for name in expand(names):
        region = region | drawn.get(name, Region())
    return region


def derive(drawn, boundary, hints):
    """Derived GDS layers of a cell: {name: Region} for every entry of DERIVED.

    drawn maps drawn type names to Regions, boundary is the FIXED_BBOX Rect or None,
    hints maps mask-hint names (NSDM, PSDM, STDCELL, NPC) to Regions.
    """
    for name in drawn:
        check_type(name)
    layers = {}

    def operand(names):
        region = Region()
        for word in names.split(","):
            word = word.strip()
            if word in layers:
                region = region | layers[word]
            else:
                region = region | _union(drawn, word)
        return region

    for entry in DERIVED:
        current = operand(entry.source) if entry.source else Region()
        for step in entry.steps:
            words = step.split()
            op = words[0]
            if op == "boundary":
                current = Region([boundary]) if boundary is not None else Region()
            elif op == "or":
                current = current | operand(words[1])
            elif op == "and":
                current = current & operand(words[1])
            elif op == "and-not":
                current = current - operand(words[1])
            elif op == "grow":
                current = current.grow(int(words[1]))
            elif op == "shrink":
                current = current.shrink(int(words[1]))
            elif op == "bloat-or":
                source = operand(words[1])
                pairs = words[2:]
                default = 0
                neighbours = []
                for index in range(0, len(pairs), 2):
                    if pairs[index] == "*":
                        default = int(pairs[index + 1])
                    else:
                        neighbours.append((operand(pairs[index]), int(pairs[index + 1])))
                current = current | bloat_or(source, default, neighbours)
            elif op == "bloat-all":
                current = current | bloat_all(operand(words[1]), operand(words[2]))
            elif op == "squares-grid":
                border, size, separation = (int(value) for value in words[1:4])
                current = squares_grid(current, border, size, separation)
            elif op == "bridge":
                current = bridge(current, int(words[1]), int(words[2]))
            elif op == "close":
                current = close(current, int(words[1]))
            elif op == "mask-hints":
                current = current | hints.get(words[1], Region())
            else:
                raise LayerError(f"{entry.name}: unknown operation {op!r}")
        layers[entry.name] = current
    return layers


def gds_layers(derived):
    """{(layer, datatype): Region} of the mask layers, several statements on one number or-ed."""
    result = {}
    for entry in DERIVED:
        if entry.gds is None:
            continue
        region = derived[entry.name]
        if region:
            result[entry.gds] = result.get(entry.gds, Region()) | region
    return result


# inverse derivation, after cifinput style sky130, for the layers the table writes
NAMES = {value.gds: value.name for value in DERIVED if value.gds is not None}
PIN_LAYERS = {(64, 16): "NWELL", (67, 16): "LI", (68, 16): "MET1", (69, 16): "MET2", (122, 16): "SUBPIN"}

# boxes of plain labels, which cifinput ors into the type as it does the pin boxes
TEXT_LAYERS = {(64, 5): "NWELL", (67, 5): "LI", (68, 5): "MET1", (69, 5): "MET2"}
IGNORED = {(95, 20): "NPC", (235, 4): "BOUND"}


def pwell_rule(diff, tap, nwell, substrate_labels):
    """pwell as cifinput's 'layer pwell TAP,DIFF': outside the n-well, grown 130, or-ed with the VNB label, closed by 420."""
    region = ((tap | diff) - nwell).grow(130)
    region = region | substrate_labels
    return region.grow(420).shrink(420)


def read_back(gds):
    """Drawn types from GDS shapes ({(layer, datatype): Region}), as Magic's cifinput reads them.

    Pin and label boxes join their layer as cifinput's 'layer locali LI,LITXT,LIPIN' does. NPC and BOUND
    give no drawn type. Any other layer raises LayerError, so a stray layer can't pass unseen.
    """
    masks = {}
    for key, region in gds.items():
        if key in IGNORED:
            continue
        name = PIN_LAYERS.get(key) or TEXT_LAYERS.get(key) or NAMES.get(key)
        if name is None:
            raise LayerError(f"GDS layer {key[0]}/{key[1]} is not read by this table")
        masks[name] = masks.get(name, Region()) | region

    def get(name):
        return masks.get(name, Region())

    nwell_mask, diff, tap, poly = get("NWELL"), get("DIFF"), get("TAP"), get("POLY")
    nsdm, psdm, stdcell = get("NSDM"), get("PSDM"), get("STDCELL")
    cont, li, mcon, met1 = get("CONT"), get("LI"), get("MCON"), get("MET1")
    via1, met2 = get("VIA1"), get("MET2")
    sub_labels = get("SUBPIN")

    # paint order of cifinput: nwell, then pwell over it, then nwell again around every pfet
    pfet_area = (diff & poly) - nsdm
    pwell = pwell_rule(diff, tap, nwell_mask, sub_labels)
    pfet_well = pfet_area.grow(180)
    nwell = (nwell_mask - pwell) | pfet_well
    pwell = pwell - pfet_well

    ndiff = diff - poly - nwell_mask - psdm
    ndiff = ndiff & nsdm
    pdiff = diff - nsdm - poly
    scpfet = pfet_area & stdcell
    scnfet = ((diff & poly) - psdm) & nsdm
    scnfet = (scnfet - nwell_mask) & stdcell
    nsd = (tap & nsdm) - poly
    psd = (tap & psdm) - poly

    def contact(base, join=85):
        return base.grow(join).shrink(join).shrink(85).grow(85) | base

    cut_li = cont & li
    ndc = contact(((cut_li & diff) & nsdm) - nwell_mask)
    pdc = contact(((cut_li & diff) & psdm) & nwell_mask)
    nsc = contact(((cut_li & (diff | tap)) & nsdm) & nwell_mask)
    psc = contact(((cut_li & (diff | tap)) & psdm) - nwell_mask)
    pc = contact((cut_li & poly) - diff)
    polyarea = poly - diff - tap

    drawn = {
        "nwell": nwell,
        "pwell": pwell,
        "ndiff": ndiff,
        "pdiff": pdiff,
        "nsd": nsd,
        "psd": psd,
        "scnfet": scnfet,
        "scpfet": scpfet,
        "poly": polyarea,
        "ndc": ndc,
        "pdc": pdc,
        "nsc": nsc,
        "psc": psc,
        "pc": pc,
        "li": li,
        "mcon": contact(mcon, 95),
        "m1": met1,
        "v1": contact(via1),
        "m2": met2,
    }
    return settle(drawn)


def settle(drawn):
    """One type a point on each plane: a contact takes its area from its residues, as Magic's paint does."""
    result = dict(drawn)
    for item in DRAWN.values():
        if not item.is_contact:
            continue
        area = result.get(item.name, Region())
        if not area:
            continue
        for plane in item.planes:
            for other in DRAWN.values():
                if other.name != item.name and plane in other.planes and not other.is_contact:
                    if other.name in result:
                        result[other.name] = result[other.name] - area
    return {name: region for name, region in result.items() if region}
