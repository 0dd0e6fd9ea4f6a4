import shutil

from weytail import command


def test_missing_kit_inputs_are_refused():
    args = command.parser("x").parse_args(["--header", "h.spice"])
    args.netlist = None
    assert command.missing_inputs(args)


def test_a_deck_with_an_error_voids_the_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    (tmp_path / "bad.sp").write_text("bad deck\nR1 a 0 1k\nXU1 a b nosuchcell\n.control\nop\n.endc\n.end\n")
    _, failed = command.ngspice(tmp_path, "bad.sp", "bad.log")
    assert failed
    (tmp_path / "good.sp").write_text("good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    _, failed = command.ngspice(tmp_path, "good.sp", "good.log")
    assert failed == []
