import pytest

from weytail import caparea


def test_area_of_each_cell():
    text = """.subckt one a b
XC1 a b cap_cmim w=10u l=20u ; 200 um2
XR1 a b vss rppd w=1u l=5u
.ends one
.subckt two a b
XC1 a b cap_cmim w=3u
+ l=4u
XC2 b a cap_cmim w=1u l=1u
.ends two
"""
    assert caparea.cell_area(text) == {"one": pytest.approx(200), "two": pytest.approx(13)}


def test_capacitor_without_a_length_fails():
    with pytest.raises(ValueError):
        caparea.cell_area(".subckt one a b\nXC1 a b cap_cmim w=10u\n.ends one\n")
