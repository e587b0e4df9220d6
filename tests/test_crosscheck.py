import bisect
import functools
import math
import os
import subprocess
from pathlib import Path

from kudice.characterise import liberty, spice
from kudice.simulate.spice import kit_folder, spiceinit

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "lib" / "kudice_tt_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
TEMP = 25.0


@functools.cache
def typical_library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing (make lib)"
    found = liberty.read(LIBRARY)
    assert (found.number("nom_voltage"), found.number("nom_temperature")) == (VDD, TEMP)
    return found


def simulate(folder, cell, body, process="tt", vdd=VDD, temp=TEMP, may_stop=False):
    """The ngspice log of one deck that holds the cell between VDD and VSS, at the tt corner unless told. With
    may_stop, a transient that stops with a time step too small is returned for the caller to run again."""
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing (make extract)"
    deck = [f"* {cell} cross-check", f".lib {kit_folder() / 'models' / 'cornerMOSlv.lib'} mos_{process}", f".temp {temp:g}",
            f".include {netlist}", f"vdd vdd 0 {vdd:g}", "vss vss 0 0", *body, ".end"]
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    refused = ("error",) if may_stop else ("error", "aborted", "too small")
    assert result.returncode == 0 and not any(word in log.lower() for word in refused), log
    return log


def results(log):
    return [tuple(float(word) for word in line.split()[1:]) for line in log.splitlines() if line.startswith("KU ")]


def sample(times, values, time):
    k = bisect.bisect_left(times, time)
    share = (time - times[k - 1]) / (times[k] - times[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def integral(times, values, start, end):
    """Trapezoid integral of a sampled waveform from start to end, the two ends interpolated."""
    points = [(start, sample(times, values, start))] + [(t, v) for t, v in zip(times, values) if start < t < end] + \
             [(end, sample(times, values, end))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def test_input_capacitance_matches_ac_run(tmp_path):
    library = typical_library()
    # at either rail the small-signal value misses the Miller and channel charge of the swing; the charge on A is a
    # function of the node voltages, so its sum over a sweep of A is the charge of a whole edge
    levels = [step * VDD / 120 for step in range(121)]
    body = ["va a 0 dc 0 ac 1", "xdut a y vdd vss ku_inv_x1", "cload y 0 0.0234p", ".control"]
    for level in levels:
        body += [f"alter va dc = {level:.6g}", "ac lin 1 1meg 1meg", "let capacitance = -imag(i(va)) / (2 * pi * frequency)",
                 f'echo "KU {level:.6g} $&capacitance"']
    body += ["quit", ".endc"]
    swept = results(simulate(tmp_path, "ku_inv_x1", body))
    assert [round(level, 6) for level, _ in swept] == [round(level, 6) for level in levels]
    charge = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(swept, swept[1:]))
    ac = charge / VDD * 1e12
    pin = library.one("cell", "ku_inv_x1").one("pin", "A")
    figures = {key: pin.number(key) for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
    message = (f"ku_inv_x1 A: Liberty {figures} pF, AC swept {ac:.6g} pF "
               f"(AC at A=0 {swept[0][1] * 1e12:.6g} pF, at A=VDD {swept[-1][1] * 1e12:.6g} pF)")
    print(message)
    # the edge and the sweep move the same charge; 5% covers the transient's time step and gate leakage
    for value in figures.values():
        assert math.isclose(value, ac, rel_tol=0.05), message


def test_leakage_matches_operating_point_by_state(tmp_path):
    library = typical_library()
    body = ["va a 0 0", "xdut a y vdd vss ku_inv_x1", ".control"]
    for level in (0, VDD):
        body += [f"alter va dc = {level:g}", "op", "let power = -(v(vdd) * i(vdd) + v(a) * i(va) + v(vss) * i(vss))",
                 f'echo "KU {level:g} $&power"']
    body += ["quit", ".endc"]
    found = results(simulate(tmp_path, "ku_inv_x1", body))
    operating = {"!A" if level == 0 else "A": power * 1e12 for level, power in found}
    figures = {group.attributes["when"]: group.number("value") for group in library.one("cell", "ku_inv_x1").all("leakage_power")}
    message = f"ku_inv_x1 leakage: Liberty {figures} pW, operating point {operating} pW"
    print(message)
    # the characteriser's held transient ends at this operating point; 5% covers what it has not settled
    tolerance = 0.05
    assert set(operating) == set(figures) == {"!A", "A"}, message
    assert abs(operating["A"] - operating["!A"]) > 2 * tolerance * max(operating.values()), message
    for state in operating:
        assert math.isclose(figures[state], operating[state], rel_tol=tolerance), message


def test_internal_energy_matches_integrated_supply(tmp_path):
    library = typical_library()
    slew, load = 0.0966, 0.0234
    thresholds = {key: library.number(key) for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                                                      "slew_derate_from_library")}
    ramp = slew * thresholds["slew_derate_from_library"] * 100 / (
        thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
    span = spice.window_ns(slew, load, thresholds)
    window, rise_at = span - spice.END_NS, 0.1
    fall_at = rise_at + span
    points = f"0 0 {rise_at:g}n 0 {rise_at + ramp:g}n {VDD:g} {fall_at:g}n {VDD:g} {fall_at + ramp:g}n 0"
    body = [f"va a 0 pwl({points})", "xdut a x vdd vss ku_buf_x4", f"cload x 0 {load:g}p", ".control",
            f"tran 1p {fall_at + window + 0.1:g}n 0 1p", "wrdata supply.txt i(vdd) v(x)", "quit", ".endc"]
    simulate(tmp_path, "ku_buf_x4", body)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "supply.txt").read_text().splitlines()]
    times, current, output = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    simulated = {}
    for edge, start, target in (("rise", rise_at, VDD), ("fall", fall_at, 0.0)):
        start, end = start * 1e-9, (start + window) * 1e-9
        settled = sample(times, output, end)
        assert abs(settled - target) < 0.02 * VDD, f"X is at {settled:.4g} V at the end of the {edge} window"
        supplied = -integral(times, current, start, end) * VDD
        leaking = -sample(times, current, end) * VDD * (end - start)
        charging = load * 1e-12 * VDD * VDD if edge == "rise" else 0.0
        simulated[edge] = (supplied - leaking - charging) * 1e12
    group = next(group for group in library.one("cell", "ku_buf_x4").one("pin", "X").all("internal_power")
                 if group.attributes.get("related_pin") == "A")
    figures = {edge: liberty.table(group.one(f"{edge}_power"), library).at(slew, load) for edge in ("rise", "fall")}
    message = f"ku_buf_x4 X from A at {slew:g} ns, {load:g} pF: Liberty {figures} pJ, integrated supply {simulated} pJ"
    print(message)
    # the rising figure is the small difference of the supplied energy and C V^2, so errors in either grow in it
    tolerance = 0.1
    assert abs(simulated["rise"] - simulated["fall"]) > 2 * tolerance * max(simulated.values()), message
    for edge in simulated:
        assert math.isclose(figures[edge], simulated[edge], rel_tol=tolerance), message
