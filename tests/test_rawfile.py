import numpy as np
import pytest

from meadow import rawfile


def plot(name, names, rows, flags="real"):
    header = [f"Title: test", f"Plotname: {name}", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{variable}\tvoltage" for index, variable in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_stacked_plots_are_read_in_order(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(plot("DC transfer characteristic", ["v(v-sweep)", "v(d)"], [[0, 1], [0.5, 1]])
                     + plot("Noise Spectral Density Curves", ["frequency", "onoise.m.x1.id"], [[1e3, 2e-12]]))
    first, second = rawfile.read(path)
    assert first.name == "DC transfer characteristic"
    assert first.vector("v(d)").tolist() == [1, 1]
    assert first.data[:, 0].tolist() == [0, 0.5]
    assert second.names == ["frequency", "onoise.m.x1.id"]
    assert second.vector("onoise.m.x1.id").tolist() == [2e-12]
    with pytest.raises(rawfile.RawError, match="no vector v\\(g\\)"):
        first.vector("v(g)")


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match="no such raw file"):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-4], "cut short"),
    (lambda data: data.replace(b"Binary:\n", b"Binery:\n"), "no binary section"),
    (lambda data: data.replace(b"No. Variables: 2", b"No. Variables: 3"), "lists 2 variables, not 3"),
    (lambda data: data.replace(b"No. Points: 2", b"No. Points: two"), "lacks its variable or point count"),
    (lambda data: data.replace(b"\t1\tv(d)", b"\t7\tv(d)"), "unreadable variable line"),
    (lambda data: data.replace(b"Flags: real", b"Flags real"), "unreadable header line"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex"),
    (lambda data: data.replace(b"Variables:\n", b"Varaibles\n"), "unreadable header line"),
    (lambda data: data.replace(b"Title: test", b"Title: \xff"), "garbled header"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(damage(plot("DC transfer characteristic", ["v(v-sweep)", "v(d)"], [[0, 1], [0.5, 1]])))
    with pytest.raises(rawfile.RawError, match=message):
        rawfile.read(path)
