# Synthetic layouts for the latch-up check: N+ diffusion strips and substrate ties, in um
from tests.cases.structure_cases import CONTACT, Sketch


class Plan(Sketch):
    def __init__(self, name="case"):
        super().__init__(name)

    def diffusion(self, left, bottom, right, top):
        """N+ Activ: Activ with no pSD over it."""
        self.rect("Activ", left, bottom, right, top)

    def tie(self, left, bottom, right, top, contact=True):
        """pSD Activ with Metal1 over it, and a contact at its middle unless CONTACT is false."""
        self.rect("Activ", left, bottom, right, top)
        self.rect("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        self.rect("Metal1", left, bottom, right, top)
        if contact:
            self.square("Cont", (left + right) / 2, (bottom + top) / 2, CONTACT)


def strip_beside_tie(folder, name, far_end, near_end=2.0):
    """A tie from x = -1 to 0 and an N+ strip 1 um high from NEAR_END to FAR_END, beside it in x."""
    plan = Plan()
    plan.tie(-1.0, 0.0, 0.0, 1.0)
    plan.diffusion(near_end, 0.0, far_end, 1.0)
    return plan.write(folder, name)
