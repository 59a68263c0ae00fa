"""Static ramp post-script."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LEAD = 12          # words 0-5 code 255, words 6-11 code 0
PER = 2            # words per code of the ramp, one on each path


def read_words(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 2 or int(float(words[0])) != len(rows):
                raise ValueError
            rows.append(float(words[1]))
        except ValueError:
            sys.exit(f"post_static: {path}:{number}: cannot read '{line.strip()}'")
    if len(rows) != LEAD + PER * measure.CODES:
        sys.exit(f"post_static: {path} holds {len(rows)} words, expected {LEAD + PER * measure.CODES}")
    return np.array(rows)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    y = read_words(folder / "words.txt")

    # own level of each word
    try:
        a_a, a_b, _, _ = measure.fit_recursion(y, 6, LEAD - 1)
    except ValueError as error:
        sys.exit(f"post_static: {error}")
    x = measure.unroll_recursion(y, a_a, a_b)
    level_a = x[LEAD::PER]
    level_b = x[LEAD + 1::PER]
    np.savetxt(folder / "levels.txt", np.column_stack([np.arange(measure.CODES), level_a, level_b]),
               fmt=["%d", "%.9g", "%.9g"])
    print("static: levels of 256 codes on both paths written to levels.txt")

    got = measure.linearity(level_a, level_b)
    dnl, inl = got["dnl"], got["inl"]

    def worst(step):
        return max((d[step] for d in dnl.values()), key=abs)

    # bin-31 tone from both paths
    codes = measure.tone_codes()
    tone = np.where(np.arange(len(codes)) % 2 == 0, level_a[codes], level_b[codes])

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
        "a_path_a": a_a,
        "a_path_b": a_b,
        "sfdr_mismatch_dbc": measure.spectrum(tone, 31)["sfdr_dbc"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
