from weytail import logscan


def test_clean_and_hazard_logs(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.log").write_text("Doing analysis at TEMP = 27\nNo. of Data Rows : 10\n")
    assert logscan.main([str(tmp_path)]) == 0
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "run.log").write_text("Warning: singular matrix:  check node x\n")
    assert logscan.main([str(tmp_path)]) == 1


def test_no_log_fails(tmp_path):
    assert logscan.main([str(tmp_path)]) == 1
    assert logscan.main([str(tmp_path / "missing")]) == 2
