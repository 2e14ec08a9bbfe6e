import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import bend
from model.bend import BendError

ROOT = Path(__file__).resolve().parent.parent
CODE = bend.FRACTION


def test_known_answer():
    # 2 x 24 x 40 x 63 / 64512 is 1.875 codes exactly
    assert bend.bend(24 * CODE, 40 * CODE, 63) == 1920
    assert bend.bend_exact(24, 40, 63) == pytest.approx(1.875)


def test_the_bend_scales_with_the_unit_count_and_each_operand():
    base = bend.bend(25 * CODE, 39 * CODE, 45)
    assert abs(bend.bend(25 * CODE, 39 * CODE, 90) - 2 * base) <= 1
    assert abs(bend.bend(50 * CODE, 39 * CODE, 45) - 2 * base) <= 1
    assert bend.bend(25 * CODE, 39 * CODE, 0) == 0
    assert bend.bend(25 * CODE, 0, 45) == 0


def test_the_operands_in_either_order_give_the_same_bend():
    for first, second in ((25 * CODE + 307, 38 * CODE + 717), (3 * CODE, 60 * CODE), (61 * CODE + 5, 2 * CODE + 999)):
        assert abs(bend.bend(first, second, 47) - bend.bend(second, first, 47)) <= 1


def test_rounding_lies_within_one_step_of_the_exact_bend():
    # codes up to 64, as 64 - s and the accumulator give them
    pick = random.Random(7)
    for _ in range(5000):
        step, codes, unit_count = pick.randrange(1 << 16), pick.randrange((1 << 16) + 1), pick.randrange(1 << 12)
        exact = bend.bend_exact(step / CODE, codes / CODE, unit_count) * CODE
        if exact < 0xFFFF:
            assert abs(bend.bend(step, codes, unit_count) - exact) <= 1.0, (step, codes, unit_count)


def test_the_up_crossing_step_is_smaller_by_the_bend():
    # 25.7 codes stored at a unit count of 45: 2 x 25.7 x 38.3 x 45 / 64512 = 1.373 codes less
    stored = round(25.7 * CODE)
    assert bend.up_step(stored, 45) / CODE == pytest.approx(25.7 - 1.3732, abs=1.5 / CODE)
    assert bend.up_step(stored, 0) == stored


def test_a_garbled_or_missing_operand_fails():
    for step, codes, unit_count in ((-1, 40, 63), (1 << 16, 40, 63), (24.0, 40, 63), (None, 40, 63),
                                    (24, 1 << 17, 63), (24, 40, 4096), (24, 40, "63"), (24, 40, True)):
        with pytest.raises(BendError):
            bend.bend(step, codes, unit_count)
    with pytest.raises(BendError):
        bend.bend_exact(24, float("nan"), 63)
    with pytest.raises(BendError):
        bend.bend_exact(24, 40, -1)
    with pytest.raises(BendError):
        bend.up_step(1 << 16, 45)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")
def test_the_logic_rounds_as_the_helper(tmp_path):
    pick = random.Random(11)
    vectors = [(24 * CODE, 40 * CODE, 63), (0, 0, 0), (65535, 131071, 4095), (25 * CODE, 39 * CODE, 45)]
    vectors += [(pick.randrange(1 << 16), pick.randrange(1 << 17), pick.randrange(1 << 12)) for _ in range(300)]
    (tmp_path / "vectors.txt").write_text("".join(f"{s} {c} {u}\n" for s, c, u in vectors))
    program = tmp_path / "step_bend_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tb" / "step_bend_tb.sv"),
                    str(ROOT / "rtl" / "step_bend.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+vectors={tmp_path / 'vectors.txt'}"], cwd=tmp_path,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    assert done.returncode == 0, done.stdout
    found = re.findall(r"^bend (\d+) (\d+) (\d+) = (\d+), step (\d+), tag (\d)$", done.stdout, re.M)
    assert re.search(rf"^vectors = {len(vectors)}$", done.stdout, re.M), done.stdout
    assert len(found) == len(vectors)
    for (step, codes, unit_count), line in zip(vectors, found):
        assert tuple(map(int, line[:3])) == (step, codes, unit_count)
        assert int(line[3]) == bend.bend(step, codes, unit_count), line
        assert int(line[4]) == step and line[5] == "1"
