import pytest

from weytail import dcreport
from weytail.measure import MeasurementError


def write(path, rows):
    path.write_text("kind,name,value_v\n" + "".join(f"{kind},{name},{value}\n" for kind, name, value in rows))


def test_report_orders_devices_by_their_least_margin(tmp_path):
    write(tmp_path / "dc_typ.csv", [("net", "sig", 0.14), ("device", "xa.m1", 0.30), ("device", "xb.m2", 0.12)])
    write(tmp_path / "dc_slow.csv", [("net", "sig", 0.16), ("device", "xa.m1", 0.05), ("device", "xb.m2", 0.20)])
    text = dcreport.report([tmp_path / "dc_typ.csv", tmp_path / "dc_slow.csv"])
    assert "| sig | 0.140 | 0.160 |" in text
    assert text.index("xa.m1") < text.index("xb.m2")
    assert "| xa.m1 | 300 | 50 |" in text


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dcreport.read(tmp_path / "dc_typ.csv")
    (tmp_path / "bad.csv").write_text("a,b\n1,2\n")
    with pytest.raises(MeasurementError):
        dcreport.read(tmp_path / "bad.csv")
