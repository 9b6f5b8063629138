"""Cell registry: generators and schematics under cells/."""

import importlib.util
from dataclasses import dataclass

from portage import template as template_module
from portage.cdl import read_cdl
from portage.layout import Layout

CELLS_DIR = template_module.ROOT / "cells"

CENTRAL = ("portage_ebufn_8", "portage_inv_4", "portage_mux2_4", "portage_tap_1", "portage_tiehi_1", "portage_tielo_1")


@dataclass(frozen=True)
class Schematic:
    subckt: object

    def device(self, name):
        for device in self.subckt.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.subckt.name}: no device {name} in the schematic")

    def width(self, name):
        return self.device(name).width_nm

    def pair_width(self, first, second, what="fingers"):
        """The width of two devices that the layout draws alike; a schematic that sizes them apart is refused."""
        width, other = self.width(first), self.width(second)
        if width != other:
            lines = f"{self.device(first).line} and {self.device(second).line}"
            raise ValueError(f"{self.subckt.name}: {what} {first} (w={width / 1000:g} um) and {second} "
                             f"(w={other / 1000:g} um) differ ({self.subckt.path} lines {lines}); the layout draws "
                             f"both at one width, so give them the same w")
        return width


def schematic(name, template=None):
    template = template or template_module.load()
    path = CELLS_DIR / f"{name}.cdl"
    subckts = read_cdl(path, template.device_rules())
    if name not in subckts:
        raise KeyError(f"{path}: no subckt {name}")
    return Schematic(subckts[name])


def generator(name):
    path = CELLS_DIR / f"{name}.py"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no generator for {name}")
    spec = importlib.util.spec_from_file_location(f"portage_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if getattr(module, "NAME", None) != name:
        raise ValueError(f"{path}: NAME is not {name}")
    return module


def layout_of(module, template=None):
    """The generator's layout, which must be a Layout named as the cell."""
    layout = module.build(template)
    if not isinstance(layout, Layout):
        raise ValueError(f"{module.__file__}: build() returned {type(layout).__name__}, not a Layout of {module.NAME}")
    if layout.name != module.NAME:
        raise ValueError(f"{module.__file__}: build() returned a layout named {layout.name!r}, not {module.NAME}")
    return layout


def build(name, template=None):
    return layout_of(generator(name), template)
