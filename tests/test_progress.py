from dabtrim.progress import read_progress, report_line


def test_reads_simulated_and_final(tmp_path):
    path = tmp_path / "progress.txt"
    path.write_text("2.4e-05 1.81e-04\n")
    assert read_progress(path) == (2.4e-05, 1.81e-04)
    assert report_line("tone/tt", 2.4e-05, 1.81e-04, 90) == "tone/tt: 24.0 of 181.0 us simulated (13 %) after 1.5 min"


def test_half_written_or_garbled_file_is_not_progress(tmp_path):
    path = tmp_path / "progress.txt"
    for text in ["", "2.4e-05", "x 1e-4", "2e-4 1e-4", "1e-5 0"]:
        path.write_text(text)
        assert read_progress(path) is None
    assert read_progress(tmp_path / "missing.txt") is None
