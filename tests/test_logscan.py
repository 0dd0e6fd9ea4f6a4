from weytail import logscan

RESOLVED = """Warning: singular matrix:  check node x.r1
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""
FLOATING = """Warning: singular matrix:  check node island
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Error: The operating point could not be simulated successfully.
"""


def write(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "run.log").write_text(text)


def test_clean_and_resolved_logs_pass(tmp_path):
    write(tmp_path, "a", "Doing analysis at TEMP = 27\nNo. of Data Rows : 10\n")
    write(tmp_path, "b", RESOLVED)
    assert logscan.main([str(tmp_path)]) == 0
    assert logscan.hazards(tmp_path)[1] == 1


def test_unresolved_singular_matrix_fails(tmp_path):
    write(tmp_path, "a", FLOATING)
    assert logscan.main([str(tmp_path)]) == 1


def test_transient_operating_point_fails(tmp_path):
    write(tmp_path, "a", "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert logscan.main([str(tmp_path)]) == 1


def test_no_log_fails(tmp_path):
    assert logscan.main([str(tmp_path)]) == 1
    assert logscan.main([str(tmp_path / "missing")]) == 2
