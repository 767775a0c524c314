import pytest


def write_table(path, time, *vectors):
    """A file as ngspice's wrdata writes it: the scale before every vector."""
    rows = []
    for k, t in enumerate(time):
        rows.append(" ".join(f"{t: .12e} {vector[k]: .12e}" for vector in vectors))
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.fixture
def table(tmp_path):
    def make(time, *vectors, name="run.txt"):
        return write_table(tmp_path / name, time, *vectors)

    return make
