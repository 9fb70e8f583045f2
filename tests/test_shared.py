from dabtrim import shared


def _files(tmp_path, cells):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(cells)
    return header, netlist


def test_key_skips_comment_lines_and_follows_the_cells(tmp_path):
    header, netlist = _files(tmp_path, "* The cells of bench model_thd\nr1 a b 1k\n")
    first = shared.key(header, netlist, "tran 5n 62u")
    netlist.write_text("* The cells of bench agreement\nr1 a b 1k\n")
    assert shared.key(header, netlist, "tran 5n 62u") == first
    assert shared.key(header, netlist, "tran 5n 61u") != first
    netlist.write_text("* The cells of bench agreement\nr1 a b 2k\n")
    assert shared.key(header, netlist, "tran 5n 62u") != first
    header.write_text("* tt\n.temp 70\n")
    netlist.write_text("r1 a b 1k\n")
    assert shared.key(header, netlist, "tran 5n 62u") != first


def test_key_follows_the_project_sources(tmp_path):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    deck = root / "benches" / "dc.sp"
    deck.write_text("dc deck\n")
    header, netlist = _files(tmp_path, "r1 a b 1k\n")
    first = shared.key(header, netlist, root=root)
    deck.write_text("dc deck, changed\n")
    assert shared.key(header, netlist, root=root) != first


def test_kept_result_appears_whole(tmp_path):
    source = tmp_path / "dc.dat"
    source.write_text("time bridge\n0 1\n")
    with shared.kept("result.dat", tmp_path / "store") as place:
        assert not place.exists()
        shared.keep(source, place)
    with shared.kept("result.dat", tmp_path / "store") as place:
        assert place.read_text() == source.read_text()
    assert not list((tmp_path / "store").glob("*.part"))
