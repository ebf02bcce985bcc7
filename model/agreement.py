"""Model against the transistor settling run"""
from pathlib import Path

import numpy as np

from . import transient

STEP = 400e-12
OFFSET_CYCLES = 20


class AgreementError(ValueError):
    pass


def read_trajectory(path):
    """REF edge (s), DIV minus REF (s) and VCTRL (V) columns of the loop bench's phase error file."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"no phase error file {path}")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise AgreementError(f"{path}: {error}") from error
    if data.shape[1] != 3 or data.shape[0] <= OFFSET_CYCLES:
        raise AgreementError(f"{path}: expected three columns and more than {OFFSET_CYCLES} rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise AgreementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise AgreementError(f"{path}: REF edges do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def compare(loop, errors, frequency_error, step=STEP):
    """Largest gap between model and transistor errors as a share of the step, in percent.

    The transistor errors are taken less their settled offset (mean of the last 20), and the model
    starts from the first of them, so both start the same distance from their own equilibrium.
    The step is far outside the knee of the detector's charge, so the model's PFD gain there is
    pfd_gain_large and pfd_gain_small acts only near lock.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= OFFSET_CYCLES or not np.all(np.isfinite(errors)):
        raise AgreementError(f"need more than {OFFSET_CYCLES} finite transistor errors")
    offset = float(np.mean(errors[-OFFSET_CYCLES:]))
    measured = errors - offset

    # match the first error, which the first pump pulse has already moved
    start = measured[0]
    for _ in range(6):
        model = transient.run(loop, start, frequency_error, errors.size)
        miss = measured[0] - model.errors[0]
        if abs(miss) < 1e-16:
            break
        start += miss
    gap = np.abs(model.errors - measured)
    k = int(np.argmax(gap))
    return {"model_error_pct": 100 * gap[k] / step, "gap_s": float(gap[k]), "gap_cycle": k,
            "offset_s": offset, "model_errors": model.errors, "measured_errors": measured}
