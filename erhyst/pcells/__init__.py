# KLayout library "Erhyst" with the project's PCells

import klayout.db as db

from erhyst.pcells import (
    th22_composite, th22_separate, th22n_composite, th22n_separate, th23_composite, th23_separate,
    th23w2_composite, th23w2_separate,
)

LIBRARY_NAME = "Erhyst"

# PCell name, declaration and the library cell name it is built as
PCELLS = {
    "th22_separate": (th22_separate.TH22Separate, "erhyst_th22_separate"),
    "th22_composite": (th22_composite.TH22Composite, "erhyst_th22_composite"),
    "th22n_separate": (th22n_separate.TH22NSeparate, "erhyst_th22n_separate"),
    "th22n_composite": (th22n_composite.TH22NComposite, "erhyst_th22n_composite"),
    "th23_separate": (th23_separate.TH23Separate, "erhyst_th23_separate"),
    "th23_composite": (th23_composite.TH23Composite, "erhyst_th23_composite"),
    "th23w2_separate": (th23w2_separate.TH23W2Separate, "erhyst_th23w2_separate"),
    "th23w2_composite": (th23w2_composite.TH23W2Composite, "erhyst_th23w2_composite"),
}


class ErhystLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Erhyst NCL threshold gates with hysteresis for SG13G2"
        for name, (declaration, _) in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_library = None


def register():
    """Register the library once per process and return it."""
    global _library
    if _library is None:
        _library = ErhystLibrary()
    return _library
