# ------------------------------------------------------------------------------------------
# plots.py   lane figures for the datasheet
# ------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def read_pd_dt(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make lane first")
    table = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
    if table.shape[1] != 2 or table.shape[0] == 0:
        raise ValueError(f"{path} is not a sent_bit,pd_dt_ps table")
    return table[:, 0].astype(int), table[:, 1]


def pd_dt_plot(source, target, run_name):
    sent, differences = read_pd_dt(source)
    index = np.arange(sent.size)
    figure, axis = plt.subplots(figsize=(7.5, 3.2), dpi=100)
    for bit, colour in ((1, "tab:blue"), (0, "tab:red")):
        chosen = sent == bit
        axis.plot(index[chosen], differences[chosen], ".", color=colour, markersize=4,
                  label=f"sent {bit}")
    axis.axhline(0, color="black", linewidth=0.8)
    margins = differences * (2 * sent - 1)
    axis.set_title(f"PD time difference per counted bit, minimum margin {np.nanmin(margins):.2f} ps\n"
                   f"{run_name}", fontsize=9)
    axis.set_xlabel("counted bit")
    axis.set_ylabel("t_b - t_a (ps)")
    axis.legend(fontsize=8, loc="center right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the lane's PD time differences")
    parser.add_argument("--source", default=str(ROOT / "build" / "lane_tt" / "pd_dt.csv"))
    parser.add_argument("--target", default=str(ROOT / "doc" / "lane_pd_dt.png"))
    parser.add_argument("--run", default="make lane CORNER=tt, long channel with aggressors (transistors)")
    args = parser.parse_args(argv)
    try:
        pd_dt_plot(args.source, args.target, args.run)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
