"""Post-script of the static bench: DNL and INL from levels.txt in the run folder ($SIGNOFF_DIR).

levels.txt holds 256 lines `code vA vB`: each code's level (volts, differential) on path A and on
path B. Prints, as `name = value`:
  dnl_lsb, inl_lsb     largest |DNL| over the four pairings A-A, B-B, A-B, B-A; largest |INL| of either
                       path against the common endpoint line (the locked rows' figures)
  dnl_aa_lsb, dnl_bb_lsb, dnl_cross_lsb, inl_a_lsb, inl_b_lsb   the same, per pairing and path
  ab_lsb               largest |level A - level B| of one code
  min_step_lsb         least step between consecutive codes in any pairing (below 0: not monotonic)
  dnl_63_lsb, dnl_127_lsb, dnl_191_lsb   signed DNL at 63/64, 127/128, 191/192, the pairing of largest
                       magnitude (review finding R1)
  lsb_mv               the endpoint LSB
Exits non-zero on a missing file or a line it cannot read.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def read_levels(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            rows.append((int(float(words[0])), float(words[1]), float(words[2])))
        except ValueError:
            sys.exit(f"post_static: {path}:{number}: cannot read '{line.strip()}'")
    codes = [r[0] for r in rows]
    if codes != list(range(measure.CODES)):
        sys.exit(f"post_static: {path} must hold codes 0..{measure.CODES - 1} once each, in order")
    return np.array([r[1] for r in rows]), np.array([r[2] for r in rows])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    a, b = read_levels(folder / "levels.txt")
    got = measure.linearity(a, b)
    dnl, inl = got["dnl"], got["inl"]

    def worst(step):
        values = [d[step] for d in dnl.values()]
        return max(values, key=abs)

    figures = {
        "dnl_lsb": got["dnl_lsb"],
        "inl_lsb": got["inl_lsb"],
        "dnl_aa_lsb": np.max(np.abs(dnl["AA"])),
        "dnl_bb_lsb": np.max(np.abs(dnl["BB"])),
        "dnl_cross_lsb": max(np.max(np.abs(dnl["AB"])), np.max(np.abs(dnl["BA"]))),
        "inl_a_lsb": np.max(np.abs(inl["A"])),
        "inl_b_lsb": np.max(np.abs(inl["B"])),
        "ab_lsb": got["ab_lsb"],
        "min_step_lsb": got["min_step_lsb"],
        "dnl_63_lsb": worst(63),
        "dnl_127_lsb": worst(127),
        "dnl_191_lsb": worst(191),
        "lsb_mv": got["lsb"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
