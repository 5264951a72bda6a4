import os
import subprocess
import sys
import tempfile

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "layout_rules.py")

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

RULES = ["lu_b", "metal1_wide_space", "metal1_wide_10um_space", "topmetal2_wide_space"]
RULES += [f"metal{level}_wide{size}_space" for level in range(2, 6) for size in ("", "_10um")]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def nplus(self, left, bottom, right, top):
        return self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top, contacted=True):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        if contacted:
            x = (left + right) / 2
            y = (bottom + top) / 2
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        return self

    def write(self, path):
        self.layout.write(path)


def base(tie_left=5.0):
    # N+ at x 0 to 1, a contacted tie to its right, and one narrow Metal1 line
    drawing = Drawing()
    drawing.nplus(0.0, 0.0, 1.0, 1.0)
    drawing.tie(tie_left, 0.0, tie_left + 1.0, 1.0)
    drawing.box(METAL1, 0.0, -3.0, 2.0, -2.84)
    return drawing


def pair(drawing, layer, wide_width, gap, run, offset=0.0, narrow_width=0.2):
    # a wide line at y 10 and a narrow line to its right, the narrow one shifted up by offset
    drawing.box(layer, 0.0, 10.0, wide_width, 10.0 + run)
    left = wide_width + gap
    drawing.box(layer, left, 10.0 + offset, left + narrow_width, 10.0 + offset + run)
    return drawing


def run_script(path, cell=None):
    command = [sys.executable, SCRIPT, path] + ([cell] if cell else [])
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith(" "):
            key, value = line.split(" = ", 1)
            figures[key.strip()] = value.strip()
    return result.returncode, figures, result.stdout + result.stderr


def violated_rules(figures):
    return sorted(key[:-len("_violations")] for key, value in figures.items()
                  if key.endswith("_violations") and value != "0")


def check(figures, code, expect_code, violated=(), worst=None):
    problems = []
    if code != expect_code:
        problems.append(f"exit {code}, expected {expect_code}")
    if expect_code != 2:
        missing = [rule for rule in RULES if f"{rule}_violations" not in figures]
        if missing:
            problems.append(f"no line for {', '.join(missing)}")
        if violated_rules(figures) != sorted(violated):
            problems.append(f"violated {violated_rules(figures)}, expected {sorted(violated)}")
    for key, (value, tolerance) in (worst or {}).items():
        found = figures.get(key)
        if value is None:
            if found is None or not found.startswith("none"):
                problems.append(f"{key} = {found}, expected none")
            continue
        try:
            if isinstance(value, tuple):
                point = [float(part) for part in found.strip("()").split(",")]
                if max(abs(a - b) for a, b in zip(point, value)) > tolerance or len(point) != 2:
                    problems.append(f"{key} = {found}, expected {value}")
            elif abs(float(found) - value) > tolerance:
                problems.append(f"{key} = {found}, expected {value}")
        except (TypeError, ValueError):
            problems.append(f"{key} = {found}, expected {value}")
    return problems


def cases():
    # name, source (drawing, raw bytes, truncate, or None for no file), exit code, rules violated, figures
    yield ("clean", base(), 0, (), {"lu_b_worst_um": (5.0, 0.01),
                                    "lu_b_nplus_area_um2": (1.0, 0.001), "lu_b_ties": (1, 0),
                                    "metal1_wide_space_worst_um": (None, 0)})

    yield ("lu_b at 21 um", base(tie_left=21.0), 1, ("lu_b",), {"lu_b_worst_um": (21.0, 0.01),
                                                                 "lu_b_worst_at_um": ((0.0, 0.5), 0.01)})
    yield ("lu_b at 19 um", base(tie_left=19.0), 0, (), {"lu_b_worst_um": (19.0, 0.01)})
    yield ("lu_b diagonal at 21 um",
           base(tie_left=200.0).tie(14.849, 14.849, 15.849, 15.849), 1, ("lu_b",),
           {"lu_b_worst_um": (21.0, 0.02), "lu_b_worst_at_um": ((0.0, 0.0), 0.01)})
    yield ("lu_b uncontacted tie is no tie",
           base(tie_left=21.0).tie(3.0, 0.0, 4.0, 1.0, contacted=False), 1, ("lu_b",), {})
    yield ("lu_b contacted N+ is no tie",
           base(tie_left=21.0).nplus(3.0, 0.0, 4.0, 1.0).box(CONT, 3.42, 0.42, 3.58, 0.58), 1, ("lu_b",),
           {"lu_b_worst_um": (21.0, 0.01)})
    yield ("lu_b N+ inside n-well is exempt",
           base().nplus(60.0, 0.0, 61.0, 1.0).box(NWELL, 59.0, -1.0, 62.0, 2.0), 0, (), {})
    yield ("lu_b far N+ beside a near one", base().nplus(27.0, 0.0, 28.0, 1.0), 1, ("lu_b",),
           {"lu_b_worst_um": (22.0, 0.01)})

    yield ("metal1 0.20 beside 0.5 wide", pair(base(), METAL1, 0.5, 0.20, 2.0), 1,
           ("metal1_wide_space",), {"metal1_wide_space_worst_um": (0.20, 0.001)})
    yield ("metal1 0.22 beside 0.5 wide", pair(base(), METAL1, 0.5, 0.22, 2.0), 0, (),
           {"metal1_wide_space_worst_um": (0.22, 0.001)})
    yield ("metal1 0.20 beside 0.30 wide", pair(base(), METAL1, 0.30, 0.20, 2.0), 0, (),
           {"metal1_wide_space_worst_um": (None, 0)})
    yield ("metal1 0.20 beside 0.31 wide", pair(base(), METAL1, 0.31, 0.20, 2.0), 1,
           ("metal1_wide_space",), {})
    yield ("metal1 run 0.9", pair(base(), METAL1, 0.5, 0.20, 2.0, offset=1.1), 0, (), {})
    yield ("metal1 run 1.1", pair(base(), METAL1, 0.5, 0.20, 2.0, offset=0.9), 1,
           ("metal1_wide_space",), {})
    yield ("metal1 wide line on the right", pair(base(), METAL1, 0.2, 0.20, 2.0, narrow_width=0.5), 1,
           ("metal1_wide_space",), {})

    yield ("metal3 0.22 beside 0.5 wide", pair(base(), METAL3, 0.5, 0.22, 2.0), 1,
           ("metal3_wide_space",), {"metal3_wide_space_worst_um": (0.22, 0.001)})
    yield ("metal3 0.24 beside 0.5 wide", pair(base(), METAL3, 0.5, 0.24, 2.0), 0, (), {})
    yield ("metal3 0.22 beside 0.39 wide", pair(base(), METAL3, 0.39, 0.22, 2.0), 0, (), {})

    yield ("metal2 0.5 beside 12 wide", pair(base(), METAL2, 12.0, 0.5, 12.0), 1,
           ("metal2_wide_10um_space",), {"metal2_wide_10um_space_worst_um": (0.5, 0.001)})
    yield ("metal2 0.5 beside 10 wide", pair(base(), METAL2, 10.0, 0.5, 12.0), 0, (), {})
    yield ("metal2 0.5 beside 12 wide, run 9", pair(base(), METAL2, 12.0, 0.5, 12.0, offset=3.0), 0, (), {})
    yield ("metal1 0.5 beside 12 wide", pair(base(), METAL1, 12.0, 0.5, 12.0), 1,
           ("metal1_wide_10um_space",), {})
    yield ("metal2 0.6 beside 12 wide", pair(base(), METAL2, 12.0, 0.6, 12.0), 0, (), {})

    yield ("topmetal2 4 beside 6 wide", pair(base(), TOPMETAL2, 6.0, 4.0, 60.0, narrow_width=2.0), 1,
           ("topmetal2_wide_space",), {"topmetal2_wide_space_worst_um": (4.0, 0.001)})
    yield ("topmetal2 4 beside 5 wide", pair(base(), TOPMETAL2, 5.0, 4.0, 60.0, narrow_width=2.0), 0, (), {})
    yield ("topmetal2 5 beside 6 wide", pair(base(), TOPMETAL2, 6.0, 5.0, 60.0, narrow_width=2.0), 0, (), {})
    yield ("topmetal2 4 beside 6 wide, run 40",
           pair(base(), TOPMETAL2, 6.0, 4.0, 60.0, offset=20.0, narrow_width=2.0), 0, (), {})
    yield ("topmetal2 4 beside 6 wide inside an inductor",
           pair(base(), TOPMETAL2, 6.0, 4.0, 60.0, narrow_width=2.0).box(IND, -1.0, 9.0, 13.0, 71.0), 0, (), {})

    yield ("N+ without a tie", Drawing().nplus(0, 0, 1, 1).box(METAL1, 0, 2, 1, 2.2), 2, (), {})
    yield ("no Metal1", Drawing().nplus(0, 0, 1, 1).tie(3, 0, 4, 1), 2, (), {})
    yield ("empty cell", Drawing(), 2, (), {})
    yield ("missing file", None, 2, (), {})
    yield ("garbled file", b"HEADER conifer\n\x00\x06\x00\x02garbage" * 40, 2, (), {})
    yield ("truncated file", "truncate", 2, (), {})


def main():
    failed = 0
    total = 0
    with tempfile.TemporaryDirectory(prefix="layout_rules_") as folder:
        for number, (name, source, expect_code, violated, worst) in enumerate(cases()):
            total += 1
            path = os.path.join(folder, f"case{number}.gds")
            if isinstance(source, Drawing):
                source.write(path)
            elif isinstance(source, bytes):
                with open(path, "wb") as handle:
                    handle.write(source)
            elif source == "truncate":
                whole = os.path.join(folder, "whole.gds")
                base().write(whole)
                with open(whole, "rb") as handle:
                    data = handle.read()
                with open(path, "wb") as handle:
                    handle.write(data[:len(data) // 2])
            code, figures, output = run_script(path)
            problems = check(figures, code, expect_code, violated, worst)
            if problems:
                failed += 1
                print(f"FAIL {name}: {'; '.join(problems)}")
                print("    " + output.strip().replace("\n", "\n    "))
            else:
                print(f"pass {name}")

        # a named cell that is not there
        total += 1
        path = os.path.join(folder, "named.gds")
        base().write(path)
        code, figures, output = run_script(path, "nocell")
        if code != 2:
            failed += 1
            print(f"FAIL cell nocell: exit {code}, expected 2")
        else:
            print("pass cell nocell")

    print(f"test_layout_rules: {total} cases, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
