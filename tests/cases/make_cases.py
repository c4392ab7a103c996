"""Wrote the sweep files of this folder: one good sweep and damaged copies of it.

The good sweep holds six points of every bank and decision of a stage with gain 1.85 and
mild compression. Each damaged copy breaks it in one way; the decoder tests expect each one
to be refused, naming the file and line. Run once; the tests regenerate the files in a
temporary folder and compare them with these.

    python3 tests/cases/make_cases.py [folder]
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "model"))

import converter
import stage

POINTS = 6          # stage.MIN_POINTS, the fewest a curve may have


def replace_field(line, index, value):
    """Line with one comma-separated field replaced, keeping its line end."""
    body = line.rstrip("\r\n")
    fields = body.split(",")
    fields[index] = value
    return ",".join(fields) + line[len(body):]


def damaged(lines):
    """Damaged copies of the good sweep as name: bytes (lines keep their ends)."""
    text = "".join(lines)
    cut = lines[30].rstrip("\r\n")
    return {
        "empty.csv": b"",
        "wrong_header.csv": ("bank,d,r_in,r_out\r\n" + "".join(lines[1:])).encode(),
        # cut in the middle of line 31
        "truncated.csv": ("".join(lines[:30]) + cut[:len(cut) // 2]).encode(),
        # the end of line 40 and the start of line 41 lost, so the two run together
        "merged_lines.csv": ("".join(lines[:39]) + lines[39][:20] + lines[40][5:]
                             + "".join(lines[41:])).encode(),
        # bank B never written
        "missing_curves.csv": "".join(l for l in lines if not l.startswith("B,")).encode(),
        "non_numeric.csv": "".join(replace_field(l, 3, "0.1O5") if i == 11 else l
                                   for i, l in enumerate(lines)).encode(),
        "unknown_bank.csv": "".join(replace_field(l, 0, "C") if i == 19 else l
                                    for i, l in enumerate(lines)).encode(),
        "decision_out_of_set.csv": "".join(replace_field(l, 1, "2") if i == 7 else l
                                           for i, l in enumerate(lines)).encode(),
        "not_finite.csv": "".join(replace_field(l, 3, "nan") if i == 44 else l
                                  for i, l in enumerate(lines)).encode(),
        # two bytes of line 25 that are not text
        "garbled.csv": (text.encode()[:len("".join(lines[:24]).encode()) + 5] + b"\xff\xfe"
                        + text.encode()[len("".join(lines[:24]).encode()) + 7:]),
    }


def make(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stages = {bank: converter.compressed_stage(1.85, compression=0.3, knee=0.45)
              for bank in stage.BANKS}
    good = folder / "good.csv"
    stage.write_sweep(good, converter.sweep_rows(stages, points=POINTS))
    lines = good.read_bytes().decode().splitlines(keepends=True)
    for name, data in damaged(lines).items():
        (folder / name).write_bytes(data)


if __name__ == "__main__":
    make(sys.argv[1] if len(sys.argv) > 1 else HERE)
