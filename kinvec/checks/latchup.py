# Latch-up check: every part of N+ diffusion in the p-well within reach of a substrate tie
"""The kit's rule LU.b: the space from any portion of N+ Activ in the p-well to a pSD tie in the
p-well is at most 20 um (the value comes from the kit's rule table). The kit's DRC deck passes a whole
diffusion shape as soon as any part of it comes within reach of a tie, so a long row of fingers whose
ends lie near a ring passes however far its middle lies. This check measures every part of the
diffusion.

The derivations follow the kit's deck: the p-well is the layout's extent less NWell, the PWell block
and the DigiSub edge; N+ Activ is Activ outside pSD and the nSD block; a tie is pSD Activ in the
p-well. A tie counts only where it holds a contact, which the kit's deck does not ask for.
"""
import argparse
import json
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from kinvec import tech
from kinvec.checks.structure import StructureError
from kinvec.checks.structure import read_top as read_layout

RULE = "LU.b"
RULE_KEY = "LU_b"
RULE_TABLE = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
# The reach is drawn as a polygon whose corners lie on the circle of the rule's radius, rounded to the
# database grid: its sides fall inside the circle by at most 1 - cos(pi / SIDES) of the reach, 0.0015 um
# at 20 um, and its corners lie outside it by less than 0.001 um
SIDES = 256


class LatchupError(RuntimeError):
    pass


@dataclass
class Miss:
    cell: str
    x: float
    y: float
    area: float
    reach: float

    def __str__(self):
        return (f"{RULE} miss at ({self.x:.3f}, {self.y:.3f}): {self.area:.3f} um2 of N+ Activ in the p-well lies "
                f"more than {self.reach:g} um from a substrate tie")


@dataclass
class Report:
    cell: str
    reach: float
    diffusions: int = 0
    ties: int = 0
    misses: list = field(default_factory=list)


def rule_reach():
    """The rule's distance in um, from the kit's rule table."""
    table = os.path.join(tech.check_kit(), *RULE_TABLE)
    try:
        with open(table) as handle:
            rules = json.load(handle)["drc_rules"]
        reach = float(rules[RULE_KEY])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LatchupError(f"{table}: no value for {RULE_KEY} ({error})") from None
    if not reach > 0:
        raise LatchupError(f"{table}: {RULE_KEY} is {reach}, not a distance")
    return reach


def read_top(path):
    """The layout at PATH and its one top cell, as the structure check reads them."""
    try:
        return read_layout(path)
    except StructureError as error:
        raise LatchupError(str(error)) from None


def inspect(path, reach=None):
    """Report every part of N+ Activ in the p-well of the layout at PATH that lies beyond REACH um
    (default: the kit's LU.b) of a contacted substrate tie."""
    reach = rule_reach() if reach is None else reach
    layout, top = read_top(path)
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise LatchupError(f"{path}: database unit {layout.dbu} um, expected {tech.DBU}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    names = ("Activ", "pSD", "NWell", "Cont", "nSD.block", "PWell.block", "DigiSub")
    activ, psd, nwell, contacts, nsd_block, pwell_block, digisub = (region(tech.LAYERS[name]) for name in names)
    pwell = db.Region(top.bbox()) - pwell_block - nwell - (digisub - digisub.sized(-1))
    diffusion = ((activ - (psd + nsd_block)) & pwell).merged()
    ties = ((activ & psd) & pwell).merged().interacting(contacts)

    report = Report(top.name, reach, diffusions=diffusion.count(), ties=ties.count())
    if diffusion.is_empty():
        return report
    radius = tech.um(reach)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), SIDES)
    covered = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    beyond = (diffusion - covered).merged()
    dbu = layout.dbu
    for polygon in beyond.each():
        centre = polygon.bbox().center()
        report.misses.append(Miss(top.name, centre.x * dbu, centre.y * dbu, polygon.area() * dbu * dbu, reach))
    report.misses.sort(key=lambda miss: (miss.y, miss.x))
    return report


def check(path, reach=None):
    return inspect(path, reach).misses


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kinvec.checks.latchup",
        description=f"Check that every part of N+ Activ in the p-well lies within the kit's {RULE} reach of a substrate tie.",
    )
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)

    failed = False
    broken = False
    for path in arguments.files:
        try:
            report = inspect(path)
        except (LatchupError, tech.KitError) as error:
            print(f"latchup: error: {error}", file=sys.stderr, flush=True)
            broken = True
            continue
        if report.misses:
            failed = True
            for miss in report.misses:
                print(f"latchup: {report.cell}: {miss}", flush=True)
        elif report.diffusions == 0:
            print(f"latchup: {report.cell}: pass, no N+ Activ in the p-well", flush=True)
        else:
            print(f"latchup: {report.cell}: pass, {report.diffusions} N+ Activ shapes in the p-well, each part within "
                  f"{report.reach:g} um of one of {report.ties} substrate ties", flush=True)
    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
