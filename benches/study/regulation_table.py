"""Figures of regulation study reports side by side, with the block's input current at budget."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from hand_checks import report_figures  # noqa: E402

DIVIDER = 5e6
SEARCH = (1e3, 1e9)     # rad/s
OUTPUT_CAP = 20e-12

# parts not yet designed, at the plan's budget
GENERATOR_AT_40MHZ = 10e-6
CONTROL = 6e-6
LIMIT = 130e-6

PLANT_ROWS = (
    ("gain from VP to VOUT (V/V)", "gain", "{:.3f}", 1),
    ("output resistance (kOhm)", "resistance", "{:.1f}", 1e-3),
    ("pump pole, R (20 pF + tank) (us)", "tau", "{:.2f}", 1e6),
    ("loop crossover (kHz)", "crossover_hz", "{:.0f}", 1e-3),
    ("phase margin (degrees)", "margin_deg", "{:.0f}", 1),
)

ROWS = (
    ("VP at 20 uA (V)", "vp_load_v", "{:.3f}"),
    ("VOUT at 20 uA, least (V)", "vout_load_min_v", "{:.3f}"),
    ("ripple at 20 uA (mV)", "ripple_mv", "{:.2f}"),
    ("drift at 20 uA (mV)", "drift_mv", "{:.2f}"),
    ("core input current at 20 uA (uA)", "iin_ua", "{:.1f}"),
    ("of which rail, VDD, driver inputs (uA)", ("iin_rail_ua", "iin_vdd_ua", "iin_inputs_ua"),
     "{:.1f}"),
    ("block input current at budget (uA)", "block", "{:.1f}"),
    ("largest forward bias outside the overload (V)", "fwd_outside_overload_v", "{:.3f}"),
    ("largest forward bias in the overload (V)", "fwd_overload_v", "{:.3f}"),
    ("largest forward bias at 20 uA (V)", "fwd_load_v", "{:.3f}"),
    ("largest across a MIM (V)", "mim_max_v", "{:.2f}"),
    ("largest across a 1.8 V oxide (V)", "oxide_lv_max_v", "{:.2f}"),
    ("t90 (us)", "t90_us", "{:.2f}"),
    ("start-up peak (V)", "startup_peak_v", "{:.3f}"),
    ("release peak (V)", "release_peak_v", "{:.3f}"),
    ("least VOUT at 100 uA (V)", "overload_min_v", "{:.3f}"),
    ("recovery after the release (us)", "recovery_release_us", "{:.2f}"),
    ("recovery after 100 uA (us)", "recovery_100ua_us", "{:.2f}"),
    ("recovery after EN off (us)", "recovery_en_off_us", "{:.2f}"),
    ("recovery after CLK loss (us)", "recovery_clk_loss_us", "{:.2f}"),
    ("ngspice (s per simulated us)", "cost", "{:.2f}"),
)


def corners_of(text):
    return re.findall(r"(?m)^corner = (\S+)$", text)


def frequency_of(text):
    match = re.search(r"(?m)^frequency_hz = (\S+)$", text)
    if not match:
        raise ValueError("the report gives no frequency_hz")
    return float(match.group(1))


def control_of(text):
    """Tank, integrator and proportional gain from a report's candidate line."""
    found = {}
    for name in ("tank", "integrator", "proportional"):
        match = re.search(rf"\b{name}=([0-9.e+-]+)", text)
        if not match:
            raise ValueError(f"the report's candidate gives no {name}")
        found[name] = float(match.group(1))
    return found


def plant(figures, control):
    """Gain from VP to VOUT, output resistance and pole, from the unloaded and 20 uA windows.

    VOUT = G VP - R I holds in both windows, with the divider's current alone when unloaded.
    The loop gain is G (kp + ki / s) / (1 + s tau); the crossover and phase margin follow.
    """
    unloaded, loaded = figures["unloaded_v"], figures["vout_load_avg_v"]
    rail_unloaded, rail_loaded = figures["vp_unloaded_v"], figures["vp_load_v"]
    current_unloaded, current_loaded = unloaded / DIVIDER, figures["iout_ua"] * 1e-6
    denominator = rail_unloaded * current_loaded - rail_loaded * current_unloaded
    if denominator == 0 or current_unloaded == 0:
        raise ValueError("no plant from these windows: the core carries no current in them")
    gain = (unloaded * current_loaded - loaded * current_unloaded) / denominator
    resistance = (gain * rail_unloaded - unloaded) / current_unloaded
    if not (gain > 0 and resistance > 0):
        raise ValueError(f"no plant from these windows: gain {gain:.4g}, resistance "
                         f"{resistance:.4g} Ohm")
    tau = resistance * (OUTPUT_CAP + control["tank"])

    def loop(omega):
        s_value = 1j * omega
        return (gain * (control["proportional"] + control["integrator"] / s_value)
                / (1 + s_value * tau))

    low, high = SEARCH
    if not abs(loop(low)) > 1 > abs(loop(high)):
        raise ValueError(f"the loop crosses over outside {low:g} to {high:g} rad/s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(loop(crossover)))
    return {"gain": gain, "resistance": resistance, "tau": tau,
            "crossover_hz": crossover / (2 * math.pi), "margin_deg": margin}


def block_current(figures, frequency):
    """Core input current plus the parts not yet designed at their budget (A)."""
    if "iin_ua" not in figures:
        raise ValueError("a corner gives no iin_ua")
    return (figures["iin_ua"] * 1e-6 + GENERATOR_AT_40MHZ * frequency / 40e6 + CONTROL)


def cell(figures, key, form, frequency):
    if key == "block":
        return form.format(block_current(figures, frequency) * 1e6)
    if key == "cost":
        if "wall_s" not in figures or "sim_us" not in figures:
            return "not reached"
        return form.format(figures["wall_s"] / figures["sim_us"])
    if isinstance(key, tuple):
        return ", ".join(cell(figures, name, form, frequency) for name in key)
    if key not in figures:
        return "not reached"
    return form.format(figures[key])


def table(paths):
    columns = []
    for path in paths:
        text = Path(path).read_text()
        frequency = frequency_of(text)
        corners = corners_of(text)
        if not corners:
            raise ValueError(f"{path}: no corner")
        control = control_of(text)
        for corner in corners:
            figures = report_figures(text, corner)
            if "vp_unloaded_v" in figures and "scheme='amplitude'" in text:
                for key, value in plant(figures, control).items():
                    figures[f"plant_{key}"] = value
            columns.append((Path(path).stem.removeprefix("regulation_"), corner, figures,
                            frequency))
    header = ["figure"] + [f"{name} {corner}" for name, corner, _, _ in columns]
    rows = [header]
    for label, key, form in ROWS:
        rows.append([label] + [cell(figures, key, form, frequency)
                               for _, _, figures, frequency in columns])
    for label, key, form, scale in PLANT_ROWS:
        values = [figures.get(f"plant_{key}") for _, _, figures, _ in columns]
        rows.append([label] + ["no loop" if value is None else form.format(value * scale)
                               for value in values])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    worst = max(block_current(figures, frequency) for _, _, figures, frequency in columns)
    lines.append("")
    lines.append(f"greatest block input current {worst * 1e6:.1f} uA against {LIMIT * 1e6:.0f} uA: "
                 f"{'within' if worst <= LIMIT else 'OVER'}")
    return "\n".join(lines) + "\n"


def summary(paths, corners):
    """One row a report: the block current at each corner and the worst of the other figures."""
    header = ["candidate"] + [f"block current at {corner} (uA)" for corner in corners] + [
        "forward bias outside the overload (V)", "forward bias at 20 uA, steady (V)",
        "ripple at 20 uA (mV)", "release peak (V)"]
    rows = [header]
    for path in paths:
        text = Path(path).read_text()
        frequency = frequency_of(text)
        present = corners_of(text)
        figures = {corner: report_figures(text, corner) for corner in present}
        row = [Path(path).stem.removeprefix("regulation_")]
        row += [f"{block_current(figures[corner], frequency) * 1e6:.1f}" if corner in figures
                else "not run" for corner in corners]
        for key, form in (("fwd_outside_overload_v", "{:.3f}"), ("fwd_steady_v", "{:.3f}"),
                          ("ripple_mv", "{:.1f}"), ("release_peak_v", "{:.3f}")):
            missing = [corner for corner, entry in figures.items() if key not in entry]
            if missing:
                raise ValueError(f"{path}: no {key} at {', '.join(missing)}")
            values = [entry[key] for entry in figures.values()]
            row.append(form.format(max(values)))
        rows.append(row)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+")
    parser.add_argument("--summary", help="one row a report, at these corners (comma separated)")
    args = parser.parse_args(argv)
    try:
        if args.summary is not None:
            corners = args.summary.split(",")
            if not all(corners):
                raise ValueError(f"--summary {args.summary!r} names an empty corner")
            print(summary(args.reports, corners), end="")
        else:
            print(table(args.reports), end="")
    except (OSError, ValueError) as error:
        print(f"regulation_table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
