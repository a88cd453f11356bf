"""Synthetic bench waveforms with known figures, written as ngspice wrdata files."""
import numpy as np

TS = 15.625e-9
VDD = 1.2
VTRIM = 80.4e-3
VC2 = 20e-3
TAU1 = 3 * TS
TAU2 = TS / 2.4


def bench_waves(codes, release_cycle=40, ramp=100e-9, points_per_cycle=8, outputs=None, settle_at=None,
                tau1=TAU1, tau2=TAU2):
    """Waveforms whose thermometer output follows `codes` (0 to 7 units) from the release on. Before
    that, a search ends with a verify step, in which integrator 1 ramps with time constant tau1, and the
    copy of integrator 2 ramps with tau2 just before the release."""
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
    verify = release - 21 * TS
    done = release - 4 * TS
    copy = release - 3 * TS
    columns["v(done)"] = np.where(time < done, 0.0, VDD)
    columns["v(pass)"] = columns["v(done)"]
    columns["v(lsearch)"] = np.where((time > 150e-9) & (time < verify - 4 * TS), VDD, 0.0)
    columns["v(lmeasure)"] = np.where((time > 150e-9) & (time < done), VDD, 0.0)
    columns["v(lrst1)"] = np.where((time < 150e-9) | ((time > verify - 4 * TS) & (time < verify)) | (time > done)
                                   & (time < release), VDD, 0.0)
    columns["v(c2rst)"] = np.where((time > copy) & (time < copy + 8 * TS), 0.0, VDD)
    ramp1 = np.where((time > verify) & (time < done), 0.5 * VTRIM * (time - verify) / tau1, 0.0)
    ramp2 = np.where((time > copy) & (time < copy + 8 * TS), 0.5 * VC2 * (1.55 + (time - copy) / tau2), 0.0)
    columns["v(c2outp)"] = VDD / 2 + ramp2
    columns["v(c2outn)"] = VDD / 2 - ramp2
    columns["v(vcm)"] = np.full_like(time, VDD / 2)
    for k in range(4):
        columns[f"v(lcode{k})"] = np.full_like(time, VDD if k == 3 else 0.0)
    # code n is valid from the falling edge before the n-th rising edge after release
    index = np.floor(time / TS - 0.5).astype(int) - release_cycle + 1
    units = np.where(index >= 0, np.asarray(codes)[np.clip(index, 0, len(codes) - 1)], 3)
    for k in range(7):
        columns[f"v(dout{k})"] = np.where(units > k, VDD, 0.0)
    outputs = outputs or {}
    defaults = {"v(xdut.x1p)": VDD / 2 + ramp1, "v(xdut.x1n)": VDD / 2 - ramp1}
    for name in ("v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"):
        columns[name] = outputs.get(name, defaults.get(name, np.full_like(time, VDD / 2)))
    columns["i(vavdd)"] = np.full_like(time, -2e-3)
    columns["i(vdvdd)"] = np.full_like(time, -0.5e-3)
    return columns


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def write_log(path, cpu_seconds=100.0, settings=None):
    """A simulator log with the CPU time and the settings that the tone deck echoes."""
    settings = settings if settings is not None else {
        "ts_ns": TS * 1e9, "vtrim_mv": VTRIM * 1e3, "vc2_mv": VC2 * 1e3, "tau1_ns": TAU1 * 1e9, "tau2_ns": TAU2 * 1e9}
    lines = [f"{name} = {value}" for name, value in settings.items()]
    path.write_text("\n".join(lines + [f"Transient analysis time = {cpu_seconds}"]) + "\n")
