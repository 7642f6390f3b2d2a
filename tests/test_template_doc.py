import pytest

from bilt import build, cells, template as t, template_doc


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    for name in cells.names():
        build.build_cell(name, str(folder))
    return str(folder)


def rows_named(out, feature, layer):
    layout, cell = template_doc.measure.read(template_doc.gds(out, "bilt_taper3"))
    return [row for row in template_doc.reference_rows(layout, cell) if row[0] == feature and row[1] == layer]


def test_vss_landings_are_counted_in_the_layout(out):
    rows = rows_named(out, "VSS landing", "TopVia1")
    assert [row[3] for row in rows] == ["6 cuts", "6 cuts"]
    for row in rows:
        assert float(row[4]) >= t.bus_current("VSS")


def test_straps_and_tracks_are_measured(out):
    rows = {row[0]: row for row in template_doc.reference_rows(*template_doc.measure.read(
        template_doc.gds(out, "bilt_taper3")))}
    for track in t.TRACKS:
        kind = "track" if track.layer == "Metal2" else "strap"
        row = rows[f"{track.name} {kind}"]
        assert row[2] == f"x {track.x0:.2f} to {track.x1:.2f}"


def test_the_document_lists_every_cell(out, tmp_path):
    before = tmp_path / "widths.txt"
    before.write_text("# the outlines of a test build\nbilt_taper3 54.24 7.56\n")
    text = template_doc.document(out, str(before))
    for name in cells.names():
        assert f"\n{name} " in text
    assert "54.24" in text and "the outlines of a test build" in text


@pytest.mark.parametrize("text", ["bilt_taper3 54.24 7.56\n", "# a build\nbilt_taper3 wide 7.56\n",
                                  "# a build\nbilt_taper3 54.24\n", "# a build\n"])
def test_garbled_widths_fail(tmp_path, text):
    path = tmp_path / "widths.txt"
    path.write_text(text)
    with pytest.raises(template_doc.DocError):
        template_doc.read_widths(str(path))


def test_a_missing_build_fails(tmp_path):
    assert template_doc.main([str(tmp_path)]) == 1
