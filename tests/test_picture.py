"""Tests of the layout picture."""

import struct
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from ledger_pair import picture
from ledger_pair.picture import PictureError, main, render

CASES = Path(__file__).resolve().parent / "cases" / "picture"
CELL = "tiny"
WIDTH = 300
BACKGROUND = 0xFF000000

# layer, datatype and box in um
SHAPES = [
    ((1, 0), (0.0, 0.0, 4.0, 2.0)),
    ((5, 0), (1.8, -0.5, 2.2, 2.5)),
    ((6, 0), (0.5, 0.8, 0.66, 0.96)),
    ((8, 0), (0.3, 0.6, 0.9, 1.2)),
    ((19, 0), (1.0, 6.0, 1.19, 6.19)),
    ((10, 0), (0.0, 5.0, 4.0, 9.0)),
    ((31, 0), (5.0, 0.0, 9.0, 4.0)),
    ((14, 0), (10.0, 0.0, 14.0, 4.0)),
]
LABEL = ((8, 25), "LABEL", (6.0, 6.0))


def write_gds(path, shapes=SHAPES, label=LABEL, name=CELL, parent=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    if label is not None:
        (layer, datatype), text, (x, y) = label
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    if parent is not None:
        top = layout.create_cell(parent)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    return write_gds(tmp_path / f"{CELL}.gds")


@pytest.fixture
def kit_lyp():
    path = picture.kit_lyp()
    assert path.is_file(), f"the kit's layer properties {path} are needed by these tests"
    return path


def chunks(png):
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    found = []
    position = 8
    while position < len(png):
        length, kind = struct.unpack(">I4s", png[position:position + 8])
        found.append((kind, png[position + 8:position + 8 + length]))
        position += 12 + length
    return found


def texts(png):
    return dict(body.decode("latin-1").split("\0", 1) for kind, body in chunks(png) if kind == b"tEXt")


def size(png):
    kind, header = chunks(png)[0]
    assert kind == b"IHDR"
    return struct.unpack(">II", header[:8])


def pixels_in(path, box, shapes=SHAPES):
    """Pixels of the picture inside a box given in um."""
    image = lay.PixelBuffer.read_png(str(path))
    extent = db.DBox()
    for _, corners in shapes:
        extent += db.DBox(*corners)
    frame = extent.enlarged(picture.MARGIN * extent.width(), picture.MARGIN * extent.height())
    scale = image.width() / frame.width()

    left, bottom, right, top = box
    columns = range(round((left - frame.left) * scale), round((right - frame.left) * scale))
    rows = range(round((frame.top - top) * scale), round((frame.top - bottom) * scale))
    return [image.pixel(column, row) for row in rows for column in columns]


def white(pixel):
    return all((pixel >> shift) & 0xFF > 0xE0 for shift in (0, 8, 16))


def assert_failed(tmp_path, error, *names):
    for name in names:
        assert str(name) in str(error.value)
    assert not list(tmp_path.glob("*.png")), "a PNG was left behind"
    assert not list(tmp_path.glob(".*.tmp")), "a temporary file was left behind"


# pictures

def test_tiny_layout_renders_at_asked_width(tmp_path, gds, kit_lyp):
    output = tmp_path / "tiny.png"
    caption = render(CELL, gds, output, WIDTH, kit_lyp)

    png = output.read_bytes()
    width, height = size(png)
    assert width == WIDTH
    assert height == round(WIDTH * 9.5 / 14.0)
    assert texts(png)["Software"] == f"ledger_pair.picture from {gds}"
    assert texts(png)["Description"] == caption
    assert caption.startswith("tiny layout, 14.00 um by 9.50 um")
    assert str(gds) in caption


def test_kit_layer_properties_are_the_default(tmp_path, gds, kit_lyp):
    output = tmp_path / "tiny.png"
    render(CELL, gds, output, WIDTH)
    assert size(output.read_bytes())[0] == WIDTH


def test_devices_drawn_implants_hidden_nwell_outlined(tmp_path, gds, kit_lyp):
    output = tmp_path / "tiny.png"
    render(CELL, gds, output, WIDTH, kit_lyp)

    assert any(pixel != BACKGROUND for pixel in pixels_in(output, (0.1, 1.3, 1.7, 1.9)))
    assert any(pixel != BACKGROUND for pixel in pixels_in(output, (0.1, 7.0, 3.9, 8.9)))
    assert all(pixel == BACKGROUND for pixel in pixels_in(output, (10.3, 0.3, 13.7, 3.7)))
    assert all(pixel == BACKGROUND for pixel in pixels_in(output, (5.3, 0.3, 8.7, 3.7)))
    assert any(pixel != BACKGROUND for pixel in pixels_in(output, (4.9, 0.3, 5.1, 3.7)))


def test_labels_drawn(tmp_path, gds, kit_lyp):
    output = tmp_path / "tiny.png"
    render(CELL, gds, output, WIDTH, kit_lyp)
    assert any(white(pixel) for pixel in pixels_in(output, (5.9, 5.9, 9.5, 7.5)))

    unlabelled = write_gds(tmp_path / "unlabelled.gds", label=None)
    output = tmp_path / "unlabelled.png"
    render(CELL, unlabelled, output, WIDTH, kit_lyp)
    assert not any(white(pixel) for pixel in pixels_in(output, (5.9, 5.9, 9.5, 7.5)))


def test_command_prints_caption(tmp_path, gds, kit_lyp, capsys):
    output = tmp_path / "tiny.png"
    code = main([CELL, str(gds), str(output), "--width", str(WIDTH), "--lyp", str(kit_lyp)])
    captured = capsys.readouterr()
    assert code == 0
    assert captured.out.splitlines() == [texts(output.read_bytes())["Description"]]


# sizes

def test_narrowest_width_renders(tmp_path, kit_lyp):
    square = write_gds(tmp_path / "square.gds", shapes=[((8, 0), (0.0, 0.0, 5.0, 5.0))], label=None)
    output = tmp_path / "square.png"
    render(CELL, square, output, 100, kit_lyp)
    assert size(output.read_bytes()) == (100, 100)


@pytest.mark.parametrize("width", [99, 4001])
def test_width_past_limit_fails(tmp_path, gds, kit_lyp, width):
    with pytest.raises(PictureError) as error:
        render(CELL, gds, tmp_path / "tiny.png", width, kit_lyp)
    assert_failed(tmp_path, error, f"width {width} px")


@pytest.mark.parametrize("box, height", [((0.0, 0.0, 1.0, 40.1), 4010), ((0.0, 0.0, 1.0, 0.99), 99)])
def test_height_past_limit_fails(tmp_path, kit_lyp, box, height):
    odd = write_gds(tmp_path / "odd.gds", shapes=[((8, 0), box)], label=None)
    with pytest.raises(PictureError) as error:
        render(CELL, odd, tmp_path / "odd.png", 100, kit_lyp)
    assert_failed(tmp_path, error, odd, f"{height} px high")


# bad inputs

def test_missing_gds_fails(tmp_path, kit_lyp):
    missing = tmp_path / "missing.gds"
    with pytest.raises(PictureError) as error:
        render(CELL, missing, tmp_path / "tiny.png", WIDTH, kit_lyp)
    assert_failed(tmp_path, error, missing, "no such GDS")


# *.gds is ignored by git, so these two are written here
@pytest.mark.parametrize("content", [b"this is not a GDS stream\n", b""])
def test_garbled_gds_fails(tmp_path, kit_lyp, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    with pytest.raises(PictureError) as error:
        render(CELL, garbled, tmp_path / "tiny.png", WIDTH, kit_lyp)
    assert_failed(tmp_path, error, garbled, "cannot read as GDS")


def test_wrong_top_cell_fails(tmp_path, gds, kit_lyp):
    with pytest.raises(PictureError) as error:
        render("lp_sa_deq", gds, tmp_path / "tiny.png", WIDTH, kit_lyp)
    assert_failed(tmp_path, error, gds, "no top cell lp_sa_deq", "top cells: tiny")


def test_cell_below_top_fails(tmp_path, kit_lyp):
    nested = write_gds(tmp_path / "nested.gds", parent="outer")
    with pytest.raises(PictureError) as error:
        render(CELL, nested, tmp_path / "tiny.png", WIDTH, kit_lyp)
    assert_failed(tmp_path, error, nested, "no top cell tiny", "top cells: outer")


def test_cell_without_shapes_fails(tmp_path, kit_lyp):
    empty = write_gds(tmp_path / "empty.gds", shapes=[], label=None)
    with pytest.raises(PictureError) as error:
        render(CELL, empty, tmp_path / "tiny.png", WIDTH, kit_lyp)
    assert_failed(tmp_path, error, empty, "has no shapes")


def test_missing_lyp_fails(tmp_path, gds):
    missing = tmp_path / "missing.lyp"
    with pytest.raises(PictureError) as error:
        render(CELL, gds, tmp_path / "tiny.png", WIDTH, missing)
    assert_failed(tmp_path, error, missing, "no such layer-properties file")


def test_missing_kit_fails(tmp_path, gds, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PictureError) as error:
        render(CELL, gds, tmp_path / "tiny.png", WIDTH)
    assert_failed(tmp_path, error, tmp_path / "nokit" / "ihp-sg13g2", "no such layer-properties file")


def test_unset_pdk_root_fails(tmp_path, gds, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PictureError) as error:
        render(CELL, gds, tmp_path / "tiny.png", WIDTH)
    assert_failed(tmp_path, error, "PDK_ROOT")


def test_garbled_lyp_fails(tmp_path, gds):
    with pytest.raises(PictureError) as error:
        render(CELL, gds, tmp_path / "tiny.png", WIDTH, CASES / "garbled.lyp")
    assert_failed(tmp_path, error, CASES / "garbled.lyp", "cannot read as layer properties")


def test_lyp_without_a_drawn_layer_fails(tmp_path, gds):
    with pytest.raises(PictureError) as error:
        render(CELL, gds, tmp_path / "tiny.png", WIDTH, CASES / "few_layers.lyp")
    assert_failed(tmp_path, error, CASES / "few_layers.lyp", "no entry for layer 6/0, 8/0, 8/25, 10/0")


# bad outputs

def test_output_under_a_file_fails(tmp_path, gds, kit_lyp):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    output = blocker / "tiny.png"
    with pytest.raises(PictureError) as error:
        render(CELL, gds, output, WIDTH, kit_lyp)
    assert_failed(tmp_path, error, output, "cannot write")


def test_output_onto_a_folder_fails(tmp_path, gds, kit_lyp):
    folder = tmp_path / "tiny.png"
    folder.mkdir()
    with pytest.raises(PictureError) as error:
        render(CELL, gds, folder, WIDTH, kit_lyp)
    assert str(folder) in str(error.value)
    assert folder.is_dir() and not list(folder.iterdir())
    assert not list(tmp_path.glob(".*.tmp")), "a temporary file was left behind"


def test_failed_run_keeps_the_old_picture(tmp_path, kit_lyp, capsys):
    output = tmp_path / "tiny.png"
    output.write_bytes(b"old picture")
    missing = tmp_path / "missing.gds"
    code = main([CELL, str(missing), str(output), "--lyp", str(kit_lyp)])
    captured = capsys.readouterr()
    assert code != 0
    assert str(missing) in captured.err
    assert captured.out == ""
    assert output.read_bytes() == b"old picture"
    assert not list(tmp_path.glob(".*.tmp"))


def test_window_draws_that_part_at_the_asked_width(tmp_path, gds, kit_lyp):
    output = tmp_path / "part.png"
    caption = render(CELL, gds, output, WIDTH, kit_lyp, window=(0.0, 0.0, 4.0, 2.0))
    assert "window from (0.00, 0.00) um, 4.00 um by 2.00 um" in caption
    assert size(output.read_bytes()) == (WIDTH, round(WIDTH * 2.0 / 4.0))


def test_window_is_clipped_to_the_cell(tmp_path, gds, kit_lyp):
    caption = render(CELL, gds, tmp_path / "part.png", WIDTH, kit_lyp, window=(-5.0, -5.0, 4.0, 2.0))
    assert "window from (0.00, -0.50) um" in caption


def test_window_outside_the_cell_fails(tmp_path, gds, kit_lyp):
    with pytest.raises(PictureError, match="lies outside cell"):
        render(CELL, gds, tmp_path / "part.png", WIDTH, kit_lyp, window=(100.0, 100.0, 110.0, 105.0))
    assert not (tmp_path / "part.png").exists()


@pytest.mark.parametrize("text, words", [("1,2,3", "not four numbers"), ("a,b,c,d", "not four numbers"),
                                         ("4,0,1,2", "is empty"), ("0,2,1,2", "is empty")])
def test_garbled_window_fails(text, words):
    with pytest.raises(PictureError, match=words):
        picture.parse_window(text)


def test_command_takes_a_window(tmp_path, gds, kit_lyp, capsys):
    output = tmp_path / "part.png"
    assert main([CELL, str(gds), str(output), "--width", str(WIDTH), "--lyp", str(kit_lyp),
                 "--window=0,0,4,2"]) == 0
    assert "window from" in capsys.readouterr().out
    assert main([CELL, str(gds), str(output), "--lyp", str(kit_lyp), "--window=x"]) == 1
