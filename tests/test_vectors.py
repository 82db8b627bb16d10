from pathlib import Path

import numpy as np

from astpipe import decode, vectors

CASES = Path(__file__).resolve().parent / "cases"


def rows(path):
    lines = path.read_text().splitlines()
    return lines, np.array([[int(field, 16) for field in line.split()] for line in lines if not line.startswith("//")])


def test_committed_vectors_are_the_generated_ones(tmp_path):
    vectors.write(tmp_path / "align_vectors.txt")
    assert (tmp_path / "align_vectors.txt").read_text() == (CASES / "align_vectors.txt").read_text()


def test_first_line_gives_the_command():
    lines, _ = rows(CASES / "align_vectors.txt")
    assert vectors.COMMAND in lines[0]


def test_each_code_is_the_overlap_add_of_its_bits():
    _, table = rows(CASES / "align_vectors.txt")
    bits = 1 << np.arange(decode.STAGES)
    high, low = (table[:, 0:1] & bits) > 0, (table[:, 1:2] & bits) > 0
    flash = sum((table[:, 2] >> bit) & 1 for bit in range(3))
    assert table.shape == (4096, 4)
    assert np.array_equal(table[:, 3], decode.overlap_add(decode.stage_digits(high, low), flash))


def test_vectors_reach_both_ends_and_redundant_patterns():
    _, table = rows(CASES / "align_vectors.txt")
    assert {0, 1023} <= set(table[:, 3].tolist())
    patterns = {}
    for high, low, flash, code in table:
        patterns.setdefault(code, set()).add((high, low, flash))
    assert sum(len(found) > 1 for found in patterns.values()) > 100
