"""Loop gain by Tian's method from a 0 V probe source in series with the loop and a current probe at it.

Two AC runs: one with the probe voltage source at AC 1 (record the voltages on both sides of it), one with
the current probe at AC 1 (record the current through the probe voltage source). Middlebrook's combination
    T = (Tv Ti - 1) / (Tv + Ti + 2)
with Tv = -v(drive side) / v(loop input side) and Ti = -(current arriving from the drive side) / (current
leaving into the loop input) gives the loop gain with both directions of the break counted.
"""

import numpy as np

from . import measure


def tian(v_drive, v_input, i_probe, inject, drive_is_plus, inject_at_input):
    """Loop gain T, positive at low frequency for negative feedback.

    v_drive, v_input: node voltages of the voltage-injection run. i_probe: current through the probe voltage
    source, from its plus terminal to its minus terminal, in the current-injection run. inject: current that
    the current probe drives into its node (-1 for a source written from the node to ground at AC 1).
    drive_is_plus: the plus terminal faces the drive side. inject_at_input: the current probe sits on the
    loop input side.
    """
    if np.any(v_input == 0):
        raise measure.MeasurementError("no signal at the loop input")
    tv = -v_drive / v_input
    toward_input = i_probe if drive_is_plus else -i_probe
    if inject_at_input:
        from_drive, into_input = toward_input, toward_input + inject
    else:
        from_drive, into_input = toward_input - inject, toward_input
    if np.any(into_input == 0):
        raise measure.MeasurementError("no current into the loop input")
    ti = -from_drive / into_input
    return (tv * ti - 1) / (tv + ti + 2)
