"""Synthetic outputs of the model parameter decks."""

from ladcol import params

NOISE = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"


def mirror_text(gain=1.0004, early_v=1200.0, v_zero=0.62):
    lines = [NOISE]
    for current_na in params.MIRROR_CURRENTS_NA:
        current = current_na * 1e-9
        lines.append(f"running mirror at {current_na} nA")
        for level in params.MIRROR_LEVELS_V:
            copy = gain * current * (1 + (v_zero - level) / early_v)
            lines.append(f"mirror {current_na} {level} {copy:.12e} {v_zero:.9f}")
    lines.append("mirror_done = 1")
    return "\n".join(lines) + "\n"


def packet_text(c_int=560e-15, q_pkt=82e-15, vref=0.757, vrst=0.682, mirror=None, start=0.70):
    mirror = mirror or {"mirror_gain": 1.0, "early_v": 1e12, "v_zero": 0.75}
    ramp = params.mirror_copy(mirror, params.packet_current(mirror), 0.75) * params.CYCLE_S / c_int
    vint = [start]
    for packet in (True, False, True, False):
        vint.append(vint[-1] + ramp - (q_pkt / c_int if packet else 0.0))
    lines = [NOISE, "running packet transient done"]
    lines += [f"vint_{pulse}              =  {value:.9e}" for pulse, value in enumerate(vint)]
    lines += [f"vref_v              =  {vref:.9e}", f"vrst_v              =  {vrst:.9e}", "packet_done = 1"]
    return "\n".join(lines) + "\n", mirror


def offset_text(threshold=0.0012, start=-0.002, stop=0.006, reverse=False):
    cycles = params.OFFSET_CYCLES
    rows = []
    for cycle in range(cycles):
        level = start + (stop - start) * cycle / (cycles - 1)
        rows.append((level, 1.8 if level > threshold else 2e-6))
    if reverse:
        rows.reverse()
    lines = [NOISE, "running offset transient done"]
    lines += [f"decision {cycle} {level:.7g} {bit:.6g}" for cycle, (level, bit) in enumerate(rows)]
    lines.append("offset_done = 1")
    return "\n".join(lines) + "\n"
