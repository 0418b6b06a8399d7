import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
sys.path.insert(0, os.path.join(ROOT, "benches"))


class Result:
    def __init__(self, process):
        self.status = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        self.notes = []
        for line in process.stdout.splitlines():
            if line.startswith("note: "):
                self.notes.append(line[6:])
            else:
                name, value = line.split(" = ")
                self.figures[name] = float(value)

    def skipped(self, name):
        return any(note.startswith(f"{name} not computed: ") for note in self.notes)


@pytest.fixture
def bench():
    def run(script, folder):
        # the scripts are run as the flow runs them, from the project root with the folder as argument
        process = subprocess.run([sys.executable, os.path.join("benches", f"{script}.py"), str(folder)],
                                 cwd=ROOT, capture_output=True, text=True, timeout=60)
        return Result(process)
    return run


def corrupt(path, row, text):
    with open(path) as handle:
        lines = handle.readlines()
    lines[row] = text + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)


def assert_failed(result):
    assert result.status == 2
    assert result.stdout == ""
    assert result.stderr.strip()
