"""Model against a transistor trajectory"""
import numpy as np
import pytest

from model import agreement, transient

T_REF = 8e-9


def loop_at():
    return transient.Loop(315e-6, 1.36, 1.0, 121e6, 32, 125e6, 9.3e3, 50e-12, 1.4e-12, 8e3, 0.83e-12)


def model_errors(start=400e-12, error=0.3e6, cycles=500):
    return transient.run(loop_at(), start, error, cycles).errors


@pytest.mark.parametrize("offset", [0.0, -27e-12, 15e-12])
def test_own_trajectory_with_an_offset_agrees(offset):
    print(f"the model's own run shifted by {offset * 1e12:+.0f} ps gives 0 percent")
    errors = model_errors() + offset
    result = agreement.compare(loop_at(), errors, 0.3e6)
    assert result["offset_s"] == pytest.approx(offset, abs=1e-14)
    assert result["model_error_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("bump", [40e-12, -40e-12])
def test_a_bump_shows_as_its_share_of_the_step(bump):
    print(f"a {bump * 1e12:+.0f} ps bump at cycle 60 is 10 percent of 400 ps")
    errors = model_errors()
    errors[60] += bump
    result = agreement.compare(loop_at(), errors, 0.3e6)
    assert result["model_error_pct"] == pytest.approx(10.0, abs=0.01)
    assert result["gap_cycle"] == 60


def test_frequency_error_changes_the_comparison():
    print("the same run compared with the wrong frequency error disagrees")
    errors = model_errors(error=3e6)
    assert agreement.compare(loop_at(), errors, 3e6)["model_error_pct"] < 0.01
    assert agreement.compare(loop_at(), errors, 0.0)["model_error_pct"] > 5


def write(path, rows, header="settling run, stand-in oscdiv: REF edge (s), DIV minus REF (s), VCTRL (V)"):
    np.savetxt(path, rows, header=header)
    return path


def test_reads_the_loop_bench_file(tmp_path):
    print("the loop bench's three-column file reads back")
    errors = model_errors()
    times = T_REF / 2 + np.arange(errors.size) * T_REF
    path = write(tmp_path / "phase_error_oscdiv.txt", np.column_stack([times, errors, np.full(errors.size, 0.99)]))
    read_times, read_errors, vctrl = agreement.read_trajectory(path)
    assert np.allclose(read_errors, errors, atol=1e-18)
    assert vctrl[0] == pytest.approx(0.99)


def test_missing_or_garbled_file_raises(tmp_path):
    print("a missing, two-column, short or text file must raise")
    with pytest.raises(agreement.AgreementError):
        agreement.read_trajectory(tmp_path / "absent.txt")
    two = write(tmp_path / "two.txt", np.zeros((50, 2)))
    with pytest.raises(agreement.AgreementError):
        agreement.read_trajectory(two)
    short = write(tmp_path / "short.txt", np.column_stack([np.arange(10.0), np.zeros(10), np.zeros(10)]))
    with pytest.raises(agreement.AgreementError):
        agreement.read_trajectory(short)
    text = tmp_path / "text.txt"
    text.write_text("REF DIV VCTRL\n1 2 three\n")
    with pytest.raises(agreement.AgreementError):
        agreement.read_trajectory(text)
    with pytest.raises(agreement.AgreementError):
        agreement.compare(loop_at(), np.zeros(10), 0.0)
