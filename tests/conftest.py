from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def edited_raw(tmp_path):
    """Write an edited copy of the binary ngspice case.

    edit(header, data) gets the text header and the data as a (points,
    variables) float array, and returns both, changed as the test needs.
    """

    def write(edit, name="edited.ngraw"):
        content = (CASES / "rc_binary.ngraw").read_bytes()
        marker = content.index(b"Binary:\n") + len(b"Binary:\n")
        header = content[:marker].decode("ascii")
        variables = int(header.split("No. Variables:")[1].split()[0])
        data = np.frombuffer(content[marker:], dtype="<f8").reshape(-1, variables).copy()
        header, data = edit(header, data)
        path = tmp_path / name
        path.write_bytes(header.encode("ascii") + np.asarray(data, dtype="<f8").tobytes())
        return path

    return write
