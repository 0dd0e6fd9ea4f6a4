import pytest

from weytail import probes

NETLIST = """* cells
.subckt canceller inp inn outp outn vss
XRSP outp cm vss rppd w=1u l=150u ; sense
XRSN outn cm vss rppd w=1u l=150u
XMCC dc cm ctail ctail sg13_lv_pmos w=24u
+ l=0.5u ng=2
XMCR dr vref ctail ctail sg13_lv_pmos w=24u l=0.5u ng=2
.ends canceller
.subckt preamp in d vss
XRfa d fm vss rppd w=2u l=23.9u
XCf d in cap_cmim w=12.4u l=12.4u
XMF fd d out vss sg13_lv_nmos w=40u l=0.5u ng=4
.ends preamp
"""

CMFB = probes.Probe("canceller", "cm", "cmx", "cmfb", gates=True)
FEEDBACK = probes.Probe("preamp", "d", "fb", "fb", devices=("XRfa", "XCf"), plus_is_split=True)


def lines_of(text, cell):
    inside = text.split(f".subckt {cell}")[1].split(".ends")[0]
    return [line for line in inside.splitlines()[1:] if line]


def test_gate_probe_moves_only_the_gate():
    probed = lines_of(probes.insert(NETLIST, (CMFB,)), "canceller")
    assert "XMCC dc cmx ctail ctail sg13_lv_pmos w=24u l=0.5u ng=2" in probed
    assert "XRSP outp cm vss rppd w=1u l=150u" in probed
    assert "Vprobe_cmfb cm cmx 0 ac 0" in probed
    assert "Iprobe_cmfb cm vss 0 ac 0" in probed


def test_named_probe_moves_the_named_devices_with_plus_on_the_split_side():
    probed = lines_of(probes.insert(NETLIST, (FEEDBACK,)), "preamp")
    assert "XRfa fb fm vss rppd w=2u l=23.9u" in probed
    assert "XCf fb in cap_cmim w=12.4u l=12.4u" in probed
    assert "XMF fd d out vss sg13_lv_nmos w=40u l=0.5u ng=4" in probed
    assert "Vprobe_fb fb d 0 ac 0" in probed
    assert "Iprobe_fb fb vss 0 ac 0" in probed


def test_other_cells_are_untouched():
    probed = probes.insert(NETLIST, (CMFB,))
    assert lines_of(probed, "preamp") == lines_of(probes.insert(NETLIST, ()), "preamp")


def test_probe_on_a_net_with_no_gate_fails():
    with pytest.raises(probes.ProbeError):
        probes.insert(NETLIST, (probes.Probe("canceller", "vref_missing", "x", "bad", gates=True),))


def test_probe_missing_a_named_device_fails():
    with pytest.raises(probes.ProbeError):
        probes.insert(NETLIST, (probes.Probe("preamp", "d", "fb", "fb", devices=("XRfa", "XCgone")),))


# DC TABLE DEVICES

def test_dc_table_reads_devices_from_the_simulated_netlist():
    from pathlib import Path

    from weytail import dctable
    design = Path(dctable.ROOT) / "design"
    netlist = "\n".join((design / f"{cell}.spice").read_text() for cell in
                        ("bias", "preamp", "integrator_a", "integrator_b", "canceller", "restorer"))
    found = dict(dctable.devices(netlist))
    assert found["xcanc.xmsp"] == "sg13_lv_nmos"
    assert found["xpre_dum.xmp2"] == "sg13_lv_pmos"
    renumbered = netlist.replace("XMSP fp ib", "X17 fp ib")
    assert "xcanc.x17" in dict(dctable.devices(renumbered))
    with pytest.raises(ValueError):
        dctable.devices(netlist.replace(".subckt restorer", ".subckt other"))
