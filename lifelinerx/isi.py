# ------------------------------------------------------------------------------------------
# isi.py   cursor and post-cursor fit of PD time differences
# ------------------------------------------------------------------------------------------
import numpy as np


class FitError(ValueError):
    pass


def fit(differences, sent, first, posts=3):
    """Least-squares fit dt[n] = offset + c0 s[n] + h1 s[n-1] + ... with s = +-1.

    differences[i] belongs to sent[first + i]. Bits with a missing edge are left out.
    """
    differences = np.asarray(differences, dtype=float)
    sent = np.asarray(sent)
    if first < posts or first + differences.size > sent.size:
        raise FitError("not enough earlier bits for the post-cursors")
    symbols = 2.0 * sent - 1.0
    rows = []
    for index in range(differences.size):
        bit = first + index
        rows.append([1.0] + [symbols[bit - k] for k in range(posts + 1)])
    matrix = np.array(rows)
    keep = np.isfinite(differences)
    if np.count_nonzero(keep) < 4 * (posts + 2):
        raise FitError("too few measured bits to fit")
    solution, *_ = np.linalg.lstsq(matrix[keep], differences[keep], rcond=None)
    residual = differences[keep] - matrix[keep] @ solution
    return {"offset": solution[0], "cursor": solution[1],
            "post": list(solution[2:]), "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def equalised_margin(differences, sent, first, taps):
    """Smallest margin after removing the given post-cursors (ideal decision feedback)."""
    differences = np.asarray(differences, dtype=float)
    symbols = 2.0 * np.asarray(sent) - 1.0
    margins = []
    for index, value in enumerate(differences):
        bit = first + index
        corrected = value - sum(tap * symbols[bit - 1 - k] for k, tap in enumerate(taps))
        margins.append(corrected * symbols[bit])
    margins = np.array(margins)
    if not np.all(np.isfinite(margins)):
        return float("-inf")
    return float(np.min(margins))
