"""Writes every case file of this folder: python3 tests/cases/make_cases.py.

The tables are laid out as ngspice's wrdata writes them with wr_singlescale and
wr_vecnames set, and a test holds the committed files equal to this output.
"""
import math
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent


def field(value):
    if isinstance(value, str):
        return f" {value:<14} "
    return f"{value: .8e} "


def wrdata(names, rows):
    lines = ["".join(field(name) for name in names)]
    lines += ["".join(field(value) for value in row) for row in rows]
    return lines


def text(lines):
    return "".join(line + "\n" for line in lines)


# TRANSIENT
# v(b) is an RC of 1 ns charging from a 1 V step on v(a), sampled every 0.5 ns

def tran_rc():
    rows = [(k * 0.5e-9, 1 - math.exp(-k * 0.5), 0.0 if k == 0 else 1.0) for k in range(11)]
    return wrdata(["time", "v(b)", "v(a)"], rows)


def spoilt(lines, line, column, value):
    """The first seven lines of a table, with one field of one line replaced or removed."""
    fields = lines[line].split()
    if value is None:
        fields = fields[:column]
    else:
        fields[column] = value
    kept = list(lines[:7])
    kept[line] = "".join(field(item if item == value else float(item)) for item in fields)
    return kept


# AC
# v(b) is an RC low-pass of 1 k and 1 nF driven by 1 V from v1, i(v1) its source current

def ac_rc():
    rows = []
    for decade in range(3, 8):
        frequency = 10.0**decade
        node = 1 / complex(1, 2 * math.pi * frequency * 1e-6)
        current = -(1 - node) / 1e3
        rows.append((frequency, node.real, node.imag, current.real, current.imag))
    return wrdata(["frequency", "v(b)", "v(b)", "i(v1)", "i(v1)"], rows)


def cases():
    tran = tran_rc()
    return {
        "tran_rc.txt": text(tran),
        "tran_backwards.txt": text(tran[:7] + [tran[5]] + tran[8:]),
        "tran_repeated_end.txt": text(tran + tran[-1:]),
        "tran_repeated_middle.txt": text(tran[:6] + [tran[5]] + tran[6:]),
        "tran_repeated_name.txt": text(wrdata(
            ["time", "v(b)", "v(b)", "v(a)"],
            [(float(time), float(node), float(node), float(step))
             for time, node, step in (line.split() for line in tran[1:])])),
        "garbled_field.txt": text(spoilt(tran, 4, 2, "1.0000OOOOe+00")),
        "inf_value.txt": text(spoilt(tran, 4, 2, "inf")),
        "nan_value.txt": text(spoilt(tran, 4, 1, "nan")),
        "ragged_row.txt": text(spoilt(tran, 4, 2, None)),
        "header_only.txt": text(tran[:1]),
        "no_header.txt": text(tran[1:5]),
        "empty.txt": "",
        "ac_rc.txt": text(ac_rc()),
        "complex_scale.txt": text(wrdata(["frequency", "frequency", "v(b)"],
                                         [(1e3, 0.0, 1.0), (1e4, 0.0, 0.99)])),
        "scalars.txt": "onoise_total = 1.917050e-06\nelectrons = 2.400000e+04\n",
        "scalars_garbled.txt": "onoise_total = 1.917050e-06\nthis line is not a value\n",
        "scalars_repeated.txt": ("onoise_total = 1.917050e-06\nelectrons = 2.400000e+04\n\n"
                                 "Electrons = 1.200000e+04\n"),
        "failing_deck.spice": ("Deck with an unknown device model\n"
                               "* written by tests/cases/make_cases.py\n"
                               "M1 d g 0 0 nosuchmodel W=1u L=1u\nV1 d 0 1\nV2 g 0 1\n"
                               ".control\nop\n.endc\n.end\n"),
    }


def main(folder=FOLDER):
    for name, content in cases().items():
        (Path(folder) / name).write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
