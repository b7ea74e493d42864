# PCell declaration shared by every row cell

import klayout.db as db


class RowCell(db.PCellDeclarationHelper):
    """A row cell with the parameter drive; a subclass names its cell and its draw function."""

    base = ""

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive strength", default=1, choices=[["X1", 1]])

    def display_text_impl(self):
        return f"{self.base}_{self.drive}"

    def produce_impl(self):
        self.draw(self.layout, self.cell, self.drive)
