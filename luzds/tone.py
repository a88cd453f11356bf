"""Figures of the tone bench: RC error after trim, tone level, integrator headroom, start-up and CPU time."""
import sys

from . import bench, trim
from .spectrum import level_dbfs, one_bin_amplitude
from .waves import MeasurementError, falling_edges, read_wrdata, rising_edges

CYCLES = 160
RECORD = 128
TONE_PERIODS = 2  # 1 MHz in 128 cycles of 64 MHz
CM_TOLERANCE = 0.010
SETTINGS = ["ts_ns", "vtrim_mv", "vc2_mv", "tau1_ns", "tau2_ns"]
# ramp window of the copy of integrator 2, in clock periods after its release
COPY_WINDOW = (1, 5)


def trim_figures(columns, settings, threshold):
    """RC errors after trim: R1 C1 on the searched integrator in its verify step, R21 C2 on the copy."""
    ts = settings["ts_ns"] * 1e-9
    searched = trim.verified_rc(columns, settings, threshold, "v(xdut.x1p)", "v(xdut.x1n)")
    copy_releases = falling_edges(columns["time"], columns["v(c2rst)"], threshold)
    if len(copy_releases) != 1 or copy_releases[0] < searched["done_s"]:
        raise MeasurementError("the copy of integrator 2 was not released once after the search")
    start, stop = (copy_releases[0] + k * ts for k in COPY_WINDOW)
    tau2 = bench.ramp_time_constant(columns, "v(c2outp)", "v(c2outn)", settings["vc2_mv"] * 1e-3, start, stop)
    return {
        "rc_error_pct": searched["rc_error_pct"],
        "rc2_error_pct": 100 * (tau2 / (settings["tau2_ns"] * 1e-9) - 1),
        "trim_pass": searched["trim_pass"],
    }


def measure(waves_path, log_path):
    columns = read_wrdata(waves_path, ["v(avdd)", "v(clk_logic)", "v(vcm)", "v(lrst1)", "v(lrst2)", "v(lsearch)",
                                       "v(lmeasure)", "v(done)", "v(pass)", "v(c2rst)", "v(c2outp)", "v(c2outn)"]
                          + bench.OUTPUTS + bench.DOUT + [f"v(lcode{k})" for k in range(4)])
    settings = bench.printed_settings(log_path, SETTINGS)
    vdd = columns["v(avdd)"].max()
    threshold = vdd / 2
    edges = bench.conversion_edges(columns, CYCLES, threshold)
    codes = bench.codes_at(columns, edges[-RECORD:], threshold)
    amplitude = one_bin_amplitude(codes, TONE_PERIODS)

    ramp = rising_edges(columns["time"], columns["v(avdd)"], 0.9 * vdd)
    search = rising_edges(columns["time"], columns["v(lsearch)"], threshold)
    if len(ramp) == 0 or len(search) == 0:
        raise MeasurementError("the supply ramp or the start of the search is missing")

    cpu = bench.transient_cpu_seconds(log_path)
    cycles = columns["time"][-1] / (edges[1] - edges[0])
    return {
        **trim_figures(columns, settings, threshold),
        "level_dbfs": level_dbfs(amplitude, bench.LEVELS / 2),
        "headroom_mv": bench.headroom_mv(columns, edges[0], edges[-1]),
        "startup_ns": bench.settling_ns(columns, ramp[0], search[0], CM_TOLERANCE),
        "trim_code": trim.applied_code(columns, threshold),
        "cpu_s_per_cycle": cpu / cycles,
        "cpu_s": cpu,
    }


def main():
    return bench.post("tone", "tone_waves.txt", measure)


if __name__ == "__main__":
    sys.exit(main())
