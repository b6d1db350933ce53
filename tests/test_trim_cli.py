"""Trim command line"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_trim(path):
    result = subprocess.run([sys.executable, "-m", "bandgap.trim", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(f"{Path(path).name}: exit {result.returncode}")
    print(result.stdout + result.stderr)
    return result


def figures(stdout):
    return dict(line.split(" = ", 1) for line in stdout.splitlines() if " = " in line)


def test_known_answer():
    # The trim bench chose code 17 with an error of +1.0083 mV on this sample
    result = run_trim(CASES / "trim_sample1.txt")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["code"] == "17"
    assert found["trim4..trim0"] == "10001"
    assert float(found["error_mv"]) == pytest.approx(1.008, abs=1e-9)


@pytest.mark.parametrize("name, codes", [
    ("trim_first_steps.txt", ["17"]),
    ("trim_empty.txt", ["0", "31"]),
])
def test_missing_code(name, codes):
    result = run_trim(CASES / name)
    assert result.returncode == 3
    named = [line.split()[2] for line in result.stdout.splitlines() if line.startswith("next = ")]
    assert named == codes
    assert result.stderr.rstrip().endswith("and run again")


def test_each_step_names_the_next_code(tmp_path):
    # Feed the search one code at a time, as a tester would
    measured = {}
    for line in (CASES / "trim_sample1.txt").read_text().splitlines():
        if not line.startswith("#"):
            code, volts = line.split()
            measured[int(code)] = volts

    path = tmp_path / "steps.txt"
    lines = []
    for step in range(10):
        path.write_text("".join(lines))
        result = run_trim(path)
        if result.returncode == 0:
            break
        assert result.returncode == 3
        for line in result.stdout.splitlines():
            code = int(line.split()[2])
            lines.append(f"{code} {measured[code]}\n")
    assert figures(result.stdout)["code"] == "17"
    assert len(lines) == 7


@pytest.mark.parametrize("name, message", [
    ("trim_garbled.txt", r"trim_garbled\.txt:5: not a code and a voltage"),
    ("trim_falling.txt", r"trim_falling\.txt: VREF does not rise with code: code 15 .* code 23"),
    ("no_such_file.txt", r"no_such_file\.txt: cannot read measurements"),
])
def test_bad_input(name, message):
    result = run_trim(CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(message, result.stderr)
