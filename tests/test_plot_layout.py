# ==============================================================================
# test_plot_layout.py  layout picture and its refusals
# ==============================================================================
import klayout.db as db
import pytest

from mazurka import plot_layout


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Picture of a small layout
# ------------------------------------------------------------------------------

def test_picture_width_and_size(tmp_path):
    gds = write_gds(tmp_path / "ring.gds", [((68, 20), (0, 0, 20, 1)), ((66, 20), (0, 0, 1, 5))])
    png = tmp_path / "ring.png"
    plot_layout.plot(gds, png)
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == plot_layout.WIDTH
    assert int.from_bytes(header[20:24], "big") == 300
    assert png.stat().st_size < plot_layout.MOST_BYTES


# ------------------------------------------------------------------------------
# Missing or unusable input
# ------------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit) as raised:
        plot_layout.plot(tmp_path / "none.gds", tmp_path / "none.png")
    assert raised.value.code == 1
    assert not (tmp_path / "none.png").exists()


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "ring.gds"
    gds.write_text("not a stream\n")
    with pytest.raises(SystemExit):
        plot_layout.plot(gds, tmp_path / "ring.png")


def test_layout_without_plotted_layers_fails(tmp_path):
    gds = write_gds(tmp_path / "ring.gds", [((68, 5), (0, 0, 1, 1))])
    with pytest.raises(SystemExit):
        plot_layout.plot(gds, tmp_path / "ring.png")
