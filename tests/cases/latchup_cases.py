# Synthetic layouts for the latch-up check: N+ diffusion strips and substrate ties, in um
import klayout.db as db

from kinvec import tech

CONTACT = 0.16


class Plan:
    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer) if isinstance(layer, tuple) else self.layout.layer(*tech.LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def diffusion(self, left, bottom, right, top):
        """N+ Activ: Activ with no pSD over it."""
        self.rect("Activ", left, bottom, right, top)

    def tie(self, left, bottom, right, top, contact=True):
        """pSD Activ with Metal1 over it, and a contact at its middle unless CONTACT is false."""
        self.rect("Activ", left, bottom, right, top)
        self.rect("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        self.rect("Metal1", left, bottom, right, top)
        if contact:
            x, y = (left + right) / 2, (bottom + top) / 2
            self.rect("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def strip_beside_tie(path, far_end, near_end=2.0):
    """A tie from x = -1 to 0 and an N+ strip 1 um high from NEAR_END to FAR_END, beside it in x."""
    plan = Plan()
    plan.tie(-1.0, 0.0, 0.0, 1.0)
    plan.diffusion(near_end, 0.0, far_end, 1.0)
    return plan.write(path)
