import numpy as np
import pytest

from astpipe import settle_post
from test_settling import TAU, step


def write_step(folder, case, amplitude, tau=TAU):
    time, phase, output = step(amplitude)
    output = np.where(time >= 10e-9, 0.3 + amplitude * (1 - np.exp(-(time - 10e-9) / tau)), 0.3)
    np.savetxt(folder / f"settle_{case}.txt", np.column_stack([time, phase, output]), header="time pa outd",
               comments="", fmt="%.12e")
    return abs(amplitude) * np.exp(-40e-9 / tau)


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("slow", ["pos", "neg"])
def test_the_worse_step_is_printed_whichever_it_is(tmp_path, capsys, slow):
    errors = {case: write_step(tmp_path, case, amplitude, 1.5 * TAU if case == slow else TAU)
              for case, amplitude in (("pos", 0.6), ("neg", -0.6))}
    mid = write_step(tmp_path, "mid", 0.2, 2 * TAU)
    settle_post.main(str(tmp_path))
    figures = printed(capsys)
    assert errors[slow] > 3 * min(errors.values())
    assert figures["error_mv"] == pytest.approx(1e3 * errors[slow], rel=0.02)
    assert figures["error_pos_mv"] == pytest.approx(1e3 * errors["pos"], rel=0.02)
    assert figures["error_neg_mv"] == pytest.approx(1e3 * errors["neg"], rel=0.02)
    assert figures["error_mid_mv"] == pytest.approx(1e3 * mid, rel=0.02)


@pytest.mark.parametrize("missing", ["pos", "neg", "mid"])
def test_a_missing_step_file_fails(tmp_path, capsys, missing):
    for case, amplitude in (("pos", 0.6), ("neg", -0.6), ("mid", 0.2)):
        if case != missing:
            write_step(tmp_path, case, amplitude)
    with pytest.raises(FileNotFoundError):
        settle_post.main(str(tmp_path))
    assert capsys.readouterr().out == ""
