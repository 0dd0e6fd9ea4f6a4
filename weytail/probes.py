"""Loop probes put into a copy of the product netlist, which carries none because LVS refuses ideal elements."""

from dataclasses import dataclass

from .netlist import logical_lines, nodes_and_rest


class ProbeError(ValueError):
    """A netlist in which a probe cannot be placed as asked."""


@dataclass(frozen=True)
class Probe:
    """A 0 V source from net to split and a 0 A source from the probe's plus node to vss.

    The devices that move to split are either named, or every MOS whose gate is on net (gates=True).
    plus_is_split puts the voltage source's plus terminal on split rather than on net. voltage replaces the
    source's 0 V, for a probe that drives as well.
    """
    cell: str
    net: str
    split: str
    name: str
    devices: tuple = ()
    gates: bool = False
    plus_is_split: bool = False
    voltage: str = "0"


PROBES = (
    Probe("preamp", "d", "fb", "fb", devices=("XRfa", "XCf"), plus_is_split=True),
    Probe("integrator_a", "cm", "cmx", "cmfb", gates=True),
    Probe("integrator_b", "cm", "cmx", "cmfb", gates=True),
    Probe("canceller", "cm", "cmx", "cmfb", gates=True),
    Probe("restorer", "outp", "bp", "blr_p", gates=True),
    Probe("restorer", "outn", "bn", "blr_n", gates=True),
)


def is_mos(words):
    model = nodes_and_rest(words)[1][0].lower()
    return words[0][0].upper() in "XM" and "mos" in model


def insert(text, probes=PROBES):
    """The netlist with each probe placed; every probe must move at least one terminal."""
    lines = logical_lines(text)
    moved = {probe: 0 for probe in probes}
    cell = None
    output = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            output.append(line)
            continue
        if keyword == ".ends":
            for probe in probes:
                if probe.cell == cell:
                    plus, minus = (probe.split, probe.net) if probe.plus_is_split else (probe.net, probe.split)
                    output.append(f"Vprobe_{probe.name} {plus} {minus} {probe.voltage} ac 0")
                    output.append(f"Iprobe_{probe.name} {plus} vss 0 ac 0")
            cell = None
            output.append(line)
            continue
        for probe in probes:
            if probe.cell != cell or keyword.startswith("."):
                continue
            nodes, rest = nodes_and_rest(words)
            if probe.gates:
                if is_mos(words) and len(nodes) == 4 and nodes[1] == probe.net:
                    nodes[1] = probe.split
                    moved[probe] += 1
            elif words[0] in probe.devices and probe.net in nodes:
                nodes = [probe.split if node == probe.net else node for node in nodes]
                moved[probe] += 1
            words = [words[0], *nodes, *rest]
        output.append(" ".join(words))
    for probe, count in moved.items():
        wanted = len(probe.devices) if probe.devices else 1
        if count < wanted:
            raise ProbeError(f"{probe.cell}: probe {probe.name} moved {count} terminals off {probe.net}, "
                             f"needs {wanted}")
    return "\n".join(output) + "\n"
