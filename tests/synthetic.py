"""Synthetic bench waveforms with known figures, written as ngspice wrdata files."""
import numpy as np

TS = 15.625e-9
VDD = 1.2


def bench_waves(codes, release_cycle=20, ramp=100e-9, points_per_cycle=8, outputs=None, settle_at=None):
    """Waveforms whose thermometer output follows `codes` (0 to 7 units) from the release on."""
    cycles = release_cycle + len(codes) + 2
    time = np.arange(cycles * points_per_cycle) * TS / points_per_cycle
    phase = (time / TS) % 1.0
    columns = {"time": time}
    columns["v(avdd)"] = np.minimum(time / ramp, 1.0) * VDD
    columns["v(avdd_src)"] = columns["v(avdd)"]
    columns["v(dvdd_src)"] = columns["v(avdd)"]
    columns["v(clk_logic)"] = np.where(phase < 0.5, VDD, 0.0)
    release = (release_cycle - 0.75) * TS
    columns["v(lrst2)"] = np.where(time < release, VDD, 0.0)
    columns["v(done)"] = np.where(time < release - 4 * TS, 0.0, VDD)
    columns["v(lsearch)"] = np.where((time > 150e-9) & (time < release - 4 * TS), VDD, 0.0)
    columns["v(vcm)"] = np.full_like(time, VDD / 2)
    for k in range(4):
        columns[f"v(lcode{k})"] = np.full_like(time, VDD if k == 3 else 0.0)
    # code n is valid from the falling edge before the n-th rising edge after release
    index = np.floor(time / TS - 0.5).astype(int) - release_cycle + 1
    units = np.where(index >= 0, np.asarray(codes)[np.clip(index, 0, len(codes) - 1)], 3)
    for k in range(7):
        columns[f"v(dout{k})"] = np.where(units > k, VDD, 0.0)
    outputs = outputs or {}
    for name in ("v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"):
        columns[name] = outputs.get(name, np.full_like(time, VDD / 2))
    columns["i(vavdd)"] = np.full_like(time, -2e-3)
    columns["i(vdvdd)"] = np.full_like(time, -0.5e-3)
    return columns


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def write_log(path, cpu_seconds=100.0):
    path.write_text(f"Transient analysis time = {cpu_seconds}\n")
