# ------------------------------------------------------------------------------------------
# isi.py   cursor and post-cursor fit of PD time differences
# ------------------------------------------------------------------------------------------
import numpy as np


class FitError(ValueError):
    pass


def fit(differences, sent, first, posts=3, pre=0):
    """Least-squares fit dt[n] = offset + c0 s[n] + h1 s[n-1] + ... with s = +-1.

    differences[i] belongs to sent[first + i]. Bits with a missing edge are left out. With
    pre > 0 the pre-cursors h-1 ... h-pre (of s[n+1] ...) are fitted too, in "pre".
    """
    differences = np.asarray(differences, dtype=float)
    sent = np.asarray(sent)
    if first < posts or first + differences.size + pre > sent.size:
        raise FitError("not enough earlier or later bits for the post- and pre-cursors")
    symbols = 2.0 * sent - 1.0
    rows = []
    for index in range(differences.size):
        bit = first + index
        rows.append([1.0] + [symbols[bit - k] for k in range(posts + 1)]
                    + [symbols[bit + k] for k in range(1, pre + 1)])
    matrix = np.array(rows)
    keep = np.isfinite(differences)
    if np.count_nonzero(keep) < 4 * (posts + pre + 2):
        raise FitError("too few measured bits to fit")
    solution, *_ = np.linalg.lstsq(matrix[keep], differences[keep], rcond=None)
    residual = differences[keep] - matrix[keep] @ solution
    return {"offset": solution[0], "cursor": solution[1], "post": list(solution[2:2 + posts]),
            "pre": list(solution[2 + posts:]), "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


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
