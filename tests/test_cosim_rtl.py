import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "tb" / "build.sh"


def build(target, folder):
    return subprocess.run([str(BUILD), target, str(folder)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=600)


def test_rtl_is_lint_clean(tmp_path):
    done = build("lint", tmp_path)
    assert done.returncode == 0, done.stdout
    assert "lint clean" in done.stdout


def test_unit_benches_pass(tmp_path):
    done = build("unit", tmp_path)
    assert done.returncode == 0, done.stdout
    results = re.findall(r"^(\d+) passed, (\d+) failed$", done.stdout, re.M)
    assert len(results) == 2, done.stdout
    assert all(int(passed) >= 20 and int(failed) == 0 for passed, failed in results)


def test_reset_leaves_no_unknown_output(tmp_path):
    done = build("reset", tmp_path)
    assert done.returncode == 0, done.stdout
    assert re.search(r"^unknown_outputs = 0$", done.stdout, re.M), done.stdout


def test_reset_test_fails_on_a_flop_without_reset(tmp_path):
    source = (ROOT / "rtl" / "anktune_ctrl.sv").read_text()
    reset_line = "      reference_lol         <= 1'b0;\n"
    assert source.count(reset_line) == 1
    broken = tmp_path / "anktune_ctrl.sv"
    broken.write_text("// Deliberate test bug: reference_lol has no reset value.\n" + source.replace(reset_line, ""))
    program = tmp_path / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tb" / "reset_test.sv"), str(broken),
                    str(ROOT / "rtl" / "integral_path.sv"), str(ROOT / "rtl" / "sigma_delta.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=300)
    assert done.returncode != 0
    assert re.search(r"^unknown_outputs = 2$", done.stdout, re.M), done.stdout
