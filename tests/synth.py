# ==============================================================================
# synth.py    Synthetic bench records of known answer
# ==============================================================================

import numpy as np

NS = 1e-9
STARTUP_COLUMNS = ("v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)",
                   "v(out_ip)", "v(out_qp)", "v(out_in)", "v(out_qn)", "psup")


def phase_of(time, frequency):
    """Phase in cycles of a frequency that may change with time."""
    rate = np.broadcast_to(frequency, time.shape).astype(float)
    steps = np.diff(time) * 0.5 * (rate[1:] + rate[:-1])
    return np.concatenate(([0.0], np.cumsum(steps)))


def startup_record(frequency=2.5e9, lag_deg=90.0, amp_i=0.8, amp_q=0.8,
                   swings=(1.6, 1.6, 1.6, 1.6), duties=(0.5, 0.5, 0.5, 0.5),
                   vdd=1.6, power=5e-3, stop=200 * NS, step=2e-12):
    """Tanks and outputs of a quadrature oscillator; frequency and amplitudes may be functions of time."""
    time = np.arange(0.0, stop + step / 2, step)
    frequency = np.broadcast_to(frequency(time) if callable(frequency) else frequency, time.shape)
    cycles = phase_of(time, frequency) + 0.1
    angle_i = 2 * np.pi * cycles
    angle_q = angle_i - np.deg2rad(lag_deg)
    amp_i = amp_i(time) if callable(amp_i) else amp_i
    amp_q = amp_q(time) if callable(amp_q) else amp_q
    common = 0.65
    table = {"time": time}
    table["v(xdut.ip)"] = common + amp_i * np.sin(angle_i) / 2
    table["v(xdut.in)"] = common - amp_i * np.sin(angle_i) / 2
    table["v(xdut.qp)"] = common + amp_q * np.sin(angle_q) / 2
    table["v(xdut.qn)"] = common - amp_q * np.sin(angle_q) / 2

    # square-ish outputs, each with its own swing and duty cycle
    angles = {"v(out_ip)": angle_i, "v(out_in)": angle_i + np.pi,
              "v(out_qp)": angle_q, "v(out_qn)": angle_q + np.pi}
    for (name, angle), swing, duty in zip(angles.items(), swings, duties):
        shape = np.tanh(4 * (np.sin(angle) - np.cos(np.pi * duty)))
        table[name] = vdd / 2 + swing / 2 * shape / np.tanh(4)
    table["psup"] = np.full_like(time, power)
    return table


def write_table(path, table, columns):
    names = ("time",) + tuple(columns)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")
    return path


def bias_record(nodes, levels=None, carrier=2.5e9, swing=0.3, stop=200 * NS, step=10e-12):
    """Bias nodes, each a level plus the tank swing; levels maps a node to a function of time."""
    time = np.arange(0.0, stop + step / 2, step)
    levels = levels or {}
    table = {"time": time}
    for node in nodes:
        level = levels.get(node, lambda t: np.full_like(t, 0.5))
        table[f"v({node})"] = level(time) + swing * np.sin(2 * np.pi * carrier * time)
    return table
