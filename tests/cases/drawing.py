import klayout.db as db

TOP = "top"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def save(self, path):
        self.layout.write(str(path))
        return path


def write_all(cases, directory):
    """Write every case of a table as NAME.gds and return the paths."""
    return [cases[name][0]().save(f"{directory}/{name}.gds") for name in sorted(cases)]
