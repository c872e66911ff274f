# GRAVEL PCell library
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    import pya as db

# Put the source folder on the path for klayout -r src/gravel/pcells.py
if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gravel.device import KINDS, DeviceError, build_device, build_stack, draw_implant_and_well
from gravel.geometry import DBU, Drawing
from gravel.library import draw_cell, draw_variant, recipes
from gravel.rules import load_rules

NAME = "GRAVEL"
SHARED = "-"

_library = None


def parse_order(text):
    """Stack order from text such as "VSS A - B Y"."""
    nets = text.split()
    if len(nets) < 3 or len(nets) % 2 == 0:
        raise DeviceError(f"stack order {text!r} must alternate diffusion and gate nets, "
                          "starting and ending with a diffusion")
    if SHARED in (nets[0], nets[-1]) or SHARED in nets[1::2]:
        raise DeviceError(f"stack order {text!r} has {SHARED!r} on a gate or an end diffusion")
    return [("gate", net) if index % 2 else (None if net == SHARED else net,)
            for index, net in enumerate(nets)]


class DeviceCell(db.PCellDeclarationHelper):
    def __init__(self, kind):
        super().__init__()
        self.kind = kind
        self.param("w", self.TypeDouble, "Width", default=0.15, unit="um")
        self.param("l", self.TypeDouble, "Length", default=0.13, unit="um")
        self.param("ng", self.TypeInt, "Gates", default=1)

    def display_text_impl(self):
        return f"{self.kind} W={self.w:g} L={self.l:g} ng={self.ng}"

    def produce_impl(self):
        build_device(Drawing(self.layout, self.cell), load_rules(), self.kind, self.w, self.l, self.ng)


class StackCell(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind", default="nmos", choices=[(kind, kind) for kind in KINDS])
        self.param("w", self.TypeDouble, "Width", default=0.15, unit="um")
        self.param("l", self.TypeDouble, "Length", default=0.13, unit="um")
        self.param("order", self.TypeString, "Order", default="S G D")

    def display_text_impl(self):
        return f"{self.kind} stack {self.order}"

    def produce_impl(self):
        # Draw the implant and well here, because the cell layer draws its own over each row
        order = parse_order(self.order)
        drawing = Drawing(self.layout, self.cell)
        rules = load_rules()
        stack = build_stack(drawing, rules, self.kind, self.w, self.l, order)
        draw_implant_and_well(drawing, rules, stack)


class RecipeCell(db.PCellDeclarationHelper):
    def __init__(self, module):
        super().__init__()
        self.module = module
        self.sized = bool(module.circuit())
        self.param("l", self.TypeDouble, "Length", default=getattr(module, "L", load_rules().poly_width), unit="um")
        self.param("scale", self.TypeDouble, "Width scale", default=1.0)

    def display_text_impl(self):
        if not self.sized:
            return self.module.NAME
        return f"{self.module.NAME} L={self.l:g} scale={self.scale:g}"

    def produce_impl(self):
        # Draw in a scratch layout, because CellLayout makes its own cell, widened where a variant needs it
        if self.sized:
            _, drawn = draw_variant(self.module, l=self.l, scale=self.scale)
        else:
            _, drawn = draw_cell(self.module)
        self.cell.copy_tree(drawn.cell)


class GravelLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "gravel devices and standard cells for SG13G2"
        self.layout().dbu = DBU

        # Add devices, the stack and every recipe
        for kind in KINDS:
            self.layout().register_pcell(kind, DeviceCell(kind))
        self.layout().register_pcell("stack", StackCell())
        for module in recipes():
            self.layout().register_pcell(module.NAME, RecipeCell(module))
        self.register(NAME)


def register():
    global _library
    if _library is None:
        _library = GravelLibrary()
    return _library


if __name__ == "__main__":
    register()
