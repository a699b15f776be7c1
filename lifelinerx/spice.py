# ------------------------------------------------------------------------------------------
# spice.py   ngspice runner for decks and generated netlists
# ------------------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from lifelinerx import corner as corners

ROOT = corners.ROOT
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
# node names such as error_a appear in printouts, so a failure needs the bare word
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!_)")


class SpiceError(RuntimeError):
    pass


def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"


def cells_text(names=None):
    files = sorted((ROOT / "spice").glob("lrx_*.sp"))
    if names is not None:
        files = [ROOT / "spice" / f"{name}.sp" for name in names]
    return "\n".join(path.read_text() for path in files)


def sources_of_netlist(cells):
    """Corner header and cells as signoff hands them over, or built from the corner by hand.

    cells names the cells to read from spice/ when no signoff netlist is given.
    """
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if header_path or netlist_path:
        for label, path in (("header", header_path), ("netlist", netlist_path)):
            if not path or not Path(path).is_file():
                raise FileNotFoundError(f"signoff {label} {path!r} is missing")
        return Path(header_path).read_text(), Path(netlist_path).read_text()
    return corners.from_environment().header(), cells_text(cells)


def slice_preamble(header, cells, clocks):
    """Opening lines of a transient deck of the slice: corner, cells, supply and clock buffer.

    clocks holds the lines of the bench's two clock sources into ck0_in and ck180_in.
    """
    return [
        header,
        corners.wire_param(),
        "* switched-off bank plates and dynamic flip-flop nodes float at DC",
        ".options rshunt=1e9",
        cells,
        f".include {ROOT / 'spice' / 'lrx_half.sp'}",
        "",
        "vdd vdd 0 {vdd}",
        *clocks,
        "xclk ck0_in ck180_in ck0 ck180 vdd 0 lrx_clkbuf",
        "cw_ck0   ck0   0 {6f*wire_scale*cap_scale}   $ 30 um spine",
        "cw_ck180 ck180 0 {6f*wire_scale*cap_scale}   $ 30 um spine",
    ]


def write_spiceinit(workdir):
    """The folder's .spiceinit, swapped in whole.

    Benches run several decks at once in one folder, and an ngspice that starts while the file
    is being rewritten reads it empty and loads no models, so the file is never truncated.
    """
    path = Path(workdir) / ".spiceinit"
    text = spiceinit()
    try:
        if path.read_text() == text:
            return path
    except OSError:
        pass
    staged = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    staged.write_text(text)
    os.replace(staged, path)
    return path


def run(netlist, workdir, name="run", timeout_steps=None):
    """Run one netlist in batch mode, one thread, and return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(netlist)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    check(text, result.returncode, log)
    return text


def check(text, returncode, log="log"):
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode}; see {log}")
    for line in text.splitlines():
        low = line.lower()
        # ngspice drops a malformed device line with only a warning and runs on without it
        if (FAILURE.match(low) or "timestep too small" in low or "simulation(s) aborted" in low
                or "is not a valid" in low):
            raise SpiceError(f"ngspice failed: {line.strip()} ({log})")
    return True


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def deck_netlist(deck_path, corner):
    """A deck as signoff would run it: corner header, every cell, then the deck body."""
    lines = Path(deck_path).read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"^\s*\.include\b", line, re.I)]
    return "\n".join([lines[0], corner.header(), cells_text(), *body, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    corner = corners.get(args.corner)
    workdir = args.workdir or ROOT / "build" / "dev" / f"{Path(args.deck).stem}_{corner.name}"
    text = run(deck_netlist(args.deck, corner), workdir, Path(args.deck).stem)
    for key, value in figures(text).items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
