# ------------------------------------------------------------------------------------------
# crossed.py   bench decks at crossed corners
# ------------------------------------------------------------------------------------------
import argparse
import dataclasses
import sys
from pathlib import Path

from lifelinerx import corner as corners
from lifelinerx import spice

ROOT = corners.ROOT

# Each crossing takes its process from one locked corner and its supply, temperature or
# passives from another, so no value is written here twice.
CROSSINGS = {
    "ss-cold":    ("ss", "ff", ("temp",)),
    "ff-hot-low": ("ff", "ss", ("temp", "vdd")),
    "ss-rc-low":  ("ss", "ff", ("res_scale", "cap_scale")),
    "ff-rc-high": ("ff", "ss", ("res_scale", "cap_scale")),
}


def crossing(name, path=corners.LIMITS):
    table = corners.corners(path)
    if name in table:
        return table[name]
    if name not in CROSSINGS:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join([*table, *CROSSINGS])}")
    process, other, fields = CROSSINGS[name]
    changes = {field: getattr(table[other], field) for field in fields}
    return dataclasses.replace(table[process], name=name, **changes)


def run_deck(deck, corner, workdir):
    text = spice.run(spice.deck_netlist(deck, corner), workdir, Path(deck).stem)
    found = spice.figures(text)
    if not found:
        raise spice.SpiceError(f"the deck printed no figure ({Path(workdir) / Path(deck).stem}.log)")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench deck at a locked or crossed corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    try:
        corner = crossing(args.corner)
        if not Path(args.deck).is_file():
            raise FileNotFoundError(f"no deck {args.deck}")
        workdir = args.workdir or ROOT / "build" / "corners" / f"{Path(args.deck).stem}-{corner.name}"
        found = run_deck(args.deck, corner, workdir)
    except (KeyError, OSError, spice.SpiceError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    print(f"# {corner.name}: {corner.process} models, {corner.vdd:g} V, {corner.temp:g} C, "
          f"res_scale {corner.res_scale:g}, cap_scale {corner.cap_scale:g}")
    for key, value in found.items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
