"""Model bench: loop parameters from block benches at the corner, then the loop model.

We simulate the blocks at the sign-off corner, write the model's parameters to
params.json in the run folder and print the model's figures. The agreement
with the transistors after a reference step is a bench of its own
(essaline.agreebench).
"""

import argparse
import dataclasses
import sys

import numpy as np

from essaline import loopfit, noisebench
from essaline.logicbench import lock_times as logic_lock_times
from essaline.loopfit import DIVIDES, fit_parameters, loop_model
from essaline.measure import nearest_limit
from essaline.spice import BenchError, bench_cpu

BANDWIDTH_LIMITS = (3e6, 5e6)

# other benches, one place each

NOISE_FIGURES = ("kicks", "kick_cpu_s", "kick_points", "gamma_rms", "linearity", "floor_mrad")


def noise_sources(corner, band, vctrl, figures=None):
    """Noise sources at the operating point, from the noise bench in its reduced mode.

    A few of the noise bench's own figures go into figures, prefixed noise_.
    """
    sources, noise_figures = noisebench.estimate(corner, band, vctrl, reduced=True)
    if figures is not None:
        for name in NOISE_FIGURES:
            # the reduced mode has no half kicks, so its linearity is not measured
            if name in noise_figures and np.isfinite(noise_figures[name]):
                figures[f"noise_{name}"] = noise_figures[name]
    return sources


def preset_source(corner, params, figures):
    """The parameters with the preset fitted as a source behind a resistance, from a cold start at the corner."""
    data = loopfit.preset_transient(corner, 7, figures["vring_b7_preset_v"])
    preset_r, switch_r, error, window_error = loopfit.fit_preset(data, params)
    params = dataclasses.replace(params, preset_r=preset_r, switch_r=switch_r)
    window, residual = loopfit.cold_preset(params)
    figures["preset_r_ohm"] = preset_r
    figures["preset_switch_r_ohm"] = switch_r
    figures["preset_fit_error_mv"] = error * 1e3
    figures["preset_fit_window_error_mv"] = window_error * 1e3
    figures["preset_window_error_mv"] = window * 1e3
    figures["c1_release_residual_mv"] = residual * 1e3
    return params


def cold_starts(params_path, folder):
    """Time from reset release to lock declared at each N, from the RTL's sequence around the model, or None."""
    return logic_lock_times(str(params_path), DIVIDES, folder=str(folder))


def loop_cases(params, searched, figures):
    """Bandwidth and peaking at every N in the searched band, with its neighbours that can settle printed beside."""
    model = loop_model()
    cases = []
    unsettled = []
    for n in DIVIDES:
        found = False
        for band in (searched[n] - 1, searched[n], searched[n] + 1):
            if str(band) not in params.tuning:
                continue
            vctrl = model.lock_point(params, band, n)
            if vctrl is None:
                continue
            found = True
            cases.append((n, band, vctrl, model.loop_figures(params, n, band, vctrl)))
        if not found:
            unsettled.append(n)
    figures["searched_band"] = searched[8]
    figures["cases"] = len(cases)
    for n in unsettled:
        print(f"no band the search can reach settles at N = {n}", file=sys.stderr)
    figures["unsettled_divides"] = len(unsettled)

    # The band is fixed once the search has picked it, so the judged figures
    # come from the searched band at each N. The neighbours, which a search
    # made before C1 has settled could pick, are printed beside them.
    neighbours = [case for case in cases if case[1] != searched[case[0]]]
    if neighbours:
        figures["neighbour_bandwidth_min_mhz"] = min(case[3]["bandwidth_hz"] for case in neighbours) * 1e-6
        figures["neighbour_bandwidth_max_mhz"] = max(case[3]["bandwidth_hz"] for case in neighbours) * 1e-6
        figures["neighbour_peaking_db"] = max(case[3]["peaking_db"] for case in neighbours)
    cases = [case for case in cases if case[1] == searched[case[0]]]
    unsettled = [n for n in DIVIDES if not any(case[0] == n for case in cases)]
    figures["unsettled_divides"] = len(unsettled)

    if cases:
        bandwidths = [case[3]["bandwidth_hz"] for case in cases]
        figures["bandwidth_min_mhz"] = min(bandwidths) * 1e-6
        figures["bandwidth_max_mhz"] = max(bandwidths) * 1e-6
        figures["peaking_db"] = max(case[3]["peaking_db"] for case in cases)
        figures["vi_pole_mhz"] = min(case[3]["vi_pole_hz"] for case in cases) * 1e-6
        figures["vi_phase_deg"] = min(case[3]["vi_phase_deg_at_fbw"] for case in cases)
        figures["phase_margin_deg"] = min(case[3]["phase_margin_deg"] for case in cases)
        # A divide ratio that can't settle leaves the row without a figure rather than a best case.
        if not unsettled:
            figures["bandwidth_mhz"] = nearest_limit(bandwidths, *BANDWIDTH_LIMITS) * 1e-6
    for n in (8, 4):
        own = [case for case in cases if case[0] == n and case[1] == searched[n]]
        if own:
            _, band, vctrl, loop = own[0]
            figures[f"fbw_n{n}_mhz"] = loop["bandwidth_hz"] * 1e-6
            figures[f"vctrl_n{n}_v"] = vctrl
            figures[f"icp_n{n}_ua"] = loop["i_cp"] * 1e6
            figures[f"kcco_n{n}_ghz_per_v"] = loop["kvco_hz_per_v"] * 1e-9
            figures[f"peaking_n{n}_db"] = loop["peaking_db"]
    return cases


def pump_offset(params, vctrl, up_width, dn_width):
    """Phase lag of fb at which the pump's up and down charges balance in lock, in s."""
    i_up, i_dn = params.pump_currents(vctrl)
    return (i_dn * dn_width - i_up * up_width) / i_up


def jitter(corner, params, searched, figures):
    """Integrated jitter at 800 MHz, in the band of N = 8 at its lock point."""
    vctrl = figures.get("vctrl_n8_v")
    if vctrl is None:
        raise BenchError("the searched band has no lock point at N = 8, so there is no operating point for the noise")
    sources = noise_sources(corner, searched[8], vctrl, figures)
    result = loop_model().integrated_jitter(params, 8, searched[8], vctrl, sources)
    figures["jitter_ps"] = result["total"]
    for name, value in result.items():
        if name != "total":
            figures[f"jitter_{name}_ps"] = value


def lock_times(params_path, folder, figures):
    times = cold_starts(params_path, folder)
    if sorted(times) != list(DIVIDES):
        raise BenchError(f"the logic bench gave lock times for N = {sorted(times)}")
    missing = [n for n, value in times.items() if value is None]
    for n in missing:
        print(f"the logic bench declared no lock at N = {n}", file=sys.stderr)
    figures["unlocked_divides"] = len(missing)
    for n, value in times.items():
        if value is not None:
            figures[f"lock_time_n{n}_us"] = value * 1e6
    if not missing:
        figures["lock_time_us"] = max(times.values()) * 1e6


def model_bench(corner, figures):
    # CPU of each part, for the bench's budget
    mark = bench_cpu()

    def part(name):
        nonlocal mark
        now = bench_cpu()
        figures[f"{name}_cpu_s"] = now - mark
        mark = now

    params, searched = fit_parameters(corner, figures)
    part("fit")
    params = preset_source(corner, params, figures)
    params_path = corner.folder / "params.json"
    params.to_json(str(params_path))
    part("preset")
    loop_cases(params, searched, figures)
    if "vctrl_n8_v" in figures:
        offset = pump_offset(params, figures["vctrl_n8_v"], figures["up_width_ps"] * 1e-12,
                             figures["dn_width_ps"] * 1e-12)
        figures["pump_offset_n8_ps"] = offset * 1e12
    part("loop")
    lock_times(params_path, corner.folder / "logic", figures)
    part("lock_time")
    jitter(corner, params, searched, figures)
    part("noise")


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    return loopfit.run_bench(model_bench, "model bench")


if __name__ == "__main__":
    sys.exit(main())
