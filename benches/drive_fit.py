#!/usr/bin/env python3
"""Drive tables of the buf and duty benches, fitted to benches/ringdrive.sp runs."""

import math
import re
import sys

FREQUENCY = 800e6
SUPPLIES = (1.71, 1.8, 1.89)
TEMPERATURES = (-40, 27, 125)
DECKS = ("benches/buf.sp", "benches/duty.sp")
FIGURES = ("vdd", "temp", "hi", "lo", "cm", "slope_rise", "slope_fall")
USAGE = "usage: drive_fit.py RUN.log ... (rewrites the tables in the buf and duty decks) | drive_fit.py --test"
NOTE = "* Drive table, written by benches/drive_fit.py from benches/ringdrive.sp runs at -40, 27 and 125 C."


class FitError(Exception):
    pass


def read_run(text, name):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*drive_(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        if match.group(1) in values:
            raise FitError(f"{name}: drive_{match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"{name}: drive_{match.group(1)} is not a number: {match.group(2)}")
        if not math.isfinite(value):
            raise FitError(f"{name}: drive_{match.group(1)} is {match.group(2)}")
        values[match.group(1)] = value
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise FitError(f"{name}: no " + ", ".join("drive_" + figure for figure in missing))
    return values


def peak_of(ratio):
    """Peak of sin(x) + ratio sin(3x); above a ninth the maximum leaves the quarter period."""
    if ratio <= 1 / 9:
        return 1 - ratio
    sine = math.sqrt(1 - (9 * ratio - 1) / (12 * ratio))
    return sine + ratio * (3 * sine - 4 * sine ** 3)


def fit(run):
    """Source levels whose fundamental and third harmonic give the run's peak and crossing slope.

    Each input is cm + a1 sin(wt) + a3 sin(3wt) and the other its mirror, so the peak above cm is
    a1 times peak_of(a3/a1) and the differential slope at the crossing 2w(a1 + 3 a3).
    """
    omega = 2 * math.pi * FREQUENCY
    peak = (run["hi"] - run["lo"]) / 2
    if run["hi"] <= run["cm"] or run["lo"] >= run["cm"] or peak <= 0:
        raise FitError(f"levels out of order: hi {run['hi']}, cm {run['cm']}, lo {run['lo']}")
    if run["slope_rise"] <= 0 or run["slope_fall"] <= 0:
        raise FitError(f"crossing slopes must both be positive: {run['slope_rise']}, {run['slope_fall']}")

    # the fit has one slope, so the two crossings must agree
    if abs(run["slope_rise"] - run["slope_fall"]) > 0.02 * max(run["slope_rise"], run["slope_fall"]):
        raise FitError(f"rising and falling crossings differ: {run['slope_rise']}, {run['slope_fall']}")
    slope = (run["slope_rise"] + run["slope_fall"]) / 2

    # slope over peak grows with the harmonic ratio from 1 (a sine) to its value at a third
    target = slope / (2 * omega * peak)
    low, high = 0.0, 1 / 3
    if not (1 + 3 * low) / peak_of(low) <= target < (1 + 3 * high) / peak_of(high):
        raise FitError(f"slope {slope:.4g} V/s and peak {peak:.4f} V fit no third harmonic from 0 to a third")
    for _ in range(60):
        ratio = (low + high) / 2
        if (1 + 3 * ratio) / peak_of(ratio) > target:
            high = ratio
        else:
            low = ratio
    a1 = peak / peak_of(ratio)
    return run["cm"], a1, ratio * a1


def tables(runs):
    """Per supply, the temperatures and fitted levels, every point present exactly once."""
    points = {}
    for name, run in runs:
        supply = min(SUPPLIES, key=lambda vdd: abs(vdd - run["vdd"]))
        temperature = min(TEMPERATURES, key=lambda temp: abs(temp - run["temp"]))
        if abs(supply - run["vdd"]) > 0.005 or abs(temperature - run["temp"]) > 0.5:
            raise FitError(f"{name}: {run['vdd']} V and {run['temp']} C is no table point")
        if (supply, temperature) in points:
            raise FitError(f"{name}: {supply} V and {temperature} C given twice")
        points[(supply, temperature)] = fit(run)
    missing = [f"{vdd} V {temp} C" for vdd in SUPPLIES for temp in TEMPERATURES if (vdd, temp) not in points]
    if missing:
        raise FitError("no run at " + ", ".join(missing))
    return {vdd: [points[(vdd, temp)] for temp in TEMPERATURES] for vdd in SUPPLIES}


def table_lines(levels, indent):
    columns = list(zip(*levels))
    names = ("cms", "a1s", "a3s")
    lines = [f"{indent}compose temps values " + " ".join(str(temp) for temp in TEMPERATURES)]
    for name, column in zip(names, columns):
        lines.append(f"{indent}compose {name} values " + " ".join(f"{value:.4f}" for value in column))
    return lines


def rewrite(text, table, name):
    if text.count(NOTE) != 1:
        raise FitError(f"{name}: the line '{NOTE}' must stand once above the table")
    lines = text.split("\n")
    for vdd, levels in table.items():
        heads = [index for index, line in enumerate(lines) if re.fullmatch(rf"\s*if abs\(vh - {re.escape(str(vdd))}\) < 0\.01\s*", line)]
        if len(heads) != 1:
            raise FitError(f"{name}: {len(heads)} table blocks for {vdd} V")
        index = heads[0] + 1
        while not re.fullmatch(r"\s*compose temps values.*", lines[index]):
            if lines[index].strip() == "end":
                raise FitError(f"{name}: the {vdd} V block has no compose temps line")
            index += 1
        indent = re.match(r"\s*", lines[index]).group(0)
        for offset, name_expected in enumerate(("temps", "cms", "a1s", "a3s")):
            if not re.fullmatch(rf"\s*compose {name_expected} values.*", lines[index + offset]):
                raise FitError(f"{name}: the {vdd} V block breaks at compose {name_expected}")
        lines[index:index + 4] = table_lines(levels, indent)
    return "\n".join(lines)


def main(paths):
    runs = []
    for path in paths:
        with open(path) as file:
            runs.append((path, read_run(file.read(), path)))
    table = tables(runs)
    for vdd in SUPPLIES:
        for temp, (cm, a1, a3) in zip(TEMPERATURES, table[vdd]):
            print(f"{vdd} V {temp:4d} C: cm {cm:.4f}  a1 {a1:.4f}  a3 {a3:.4f}")
    updated = {}
    for deck in DECKS:
        with open(deck) as file:
            updated[deck] = rewrite(file.read(), table, deck)
    for deck, text in updated.items():
        with open(deck, "w") as file:
            file.write(text)


def log(values):
    return "\n".join(f"drive_{key} = {value}" for key, value in values.items())


def expect_error(function, *arguments):
    try:
        function(*arguments)
    except FitError:
        return
    raise AssertionError(f"{function.__name__} took a bad input")


def test():
    # known answer: the ring before its tail was compensated, tt and 27 C, gave a1 0.3897 and a3 0.0352
    old = {"vdd": 1.8, "temp": 27, "hi": 1.6945, "lo": 0.98647, "cm": 1.268,
           "slope_rise": 4.98e9, "slope_fall": 4.98e9}
    cm, a1, a3 = fit(read_run(log(old), "old"))
    assert abs(cm - 1.268) < 1e-9
    assert abs(a1 - 0.3894) < 0.0005 and abs(a3 - 0.0353) < 0.0005, (a1, a3)

    # the fitted source gives back the peak and the crossing slope
    omega = 2 * math.pi * FREQUENCY
    assert abs((a1 - a3) - (old["hi"] - old["lo"]) / 2) < 1e-12
    assert abs(2 * omega * (a1 + 3 * a3) - 4.98e9) < 1e3

    # past a ninth the peak comes off the quarter period: a sampled waveform gives back its tones
    phase = [2 * math.pi * step / 100000 for step in range(100000)]
    for tones in ((0.43, 0.06), (0.40, 0.02), (0.35, 0.10)):
        wave = [tones[0] * math.sin(x) + tones[1] * math.sin(3 * x) for x in phase]
        sampled = dict(old, hi=1.268 + max(wave), lo=1.268 + min(wave),
                       slope_rise=2 * omega * (tones[0] + 3 * tones[1]), slope_fall=2 * omega * (tones[0] + 3 * tones[1]))
        _, a1, a3 = fit(sampled)
        assert abs(a1 - tones[0]) < 1e-4 and abs(a3 - tones[1]) < 1e-4, (tones, a1, a3)

    # unequal crossings, in both orders, agree within 2 % or fail
    near = dict(old, slope_rise=4.95e9, slope_fall=5.01e9)
    assert abs(fit(near)[1] - fit(dict(near, slope_rise=5.01e9, slope_fall=4.95e9))[1]) < 1e-12
    expect_error(fit, dict(old, slope_rise=4.7e9))
    expect_error(fit, dict(old, slope_fall=4.7e9))

    # a swapped slope sign, swapped levels, a slope too low for a sine or too high for a third fail
    expect_error(fit, dict(old, slope_rise=-4.98e9, slope_fall=-4.98e9))
    expect_error(fit, dict(old, hi=old["lo"], lo=old["hi"]))
    expect_error(fit, dict(old, slope_rise=2.0e9, slope_fall=2.0e9))
    expect_error(fit, dict(old, slope_rise=9.0e9, slope_fall=9.0e9))

    # a missing, doubled or garbled figure fails
    expect_error(read_run, "\n".join(line for line in log(old).split("\n") if "slope_fall" not in line), "cut")
    expect_error(read_run, log(old) + "\ndrive_cm = 1.3", "doubled")
    expect_error(read_run, log(old).replace("1.268", "1.2x8"), "garbled")
    expect_error(read_run, log(old).replace("1.268", "nan"), "nan")
    expect_error(read_run, "", "empty")

    # every supply and temperature exactly once
    full = [(f"{vdd} {temp}", dict(old, vdd=vdd, temp=temp)) for vdd in SUPPLIES for temp in TEMPERATURES]
    table = tables(full)
    assert list(table) == list(SUPPLIES) and all(len(levels) == 3 for levels in table.values())
    expect_error(tables, full[:-1])
    expect_error(tables, full + full[:1])
    expect_error(tables, full[:-1] + [("odd", dict(old, vdd=1.75, temp=125))])

    # the rewrite keeps the rest of the block and fails on a block it cannot find
    deck = "\n".join([NOTE] + [line for vdd in SUPPLIES for line in (
        f"if abs(vh - {vdd}) < 0.01", "  let cycles = 5", "  compose temps values -40 42.5 125",
        "  compose cms values 1 2 3", "  compose a1s values 1 2 3", "  compose a3s values 1 2 3",
        "  let known = 1", "end")])
    written = rewrite(deck, table, "deck")
    assert written.count("compose temps values -40 27 125") == 3 and written.count("let cycles = 5") == 3
    assert written.count("compose a1s values 0.3894 0.3894 0.3894") == 3
    expect_error(rewrite, deck.replace(NOTE, ""), table, "no note")
    expect_error(rewrite, deck.replace("if abs(vh - 1.89)", "if abs(vh - 1.9)"), table, "no block")
    expect_error(rewrite, deck.replace("compose a1s", "compose a1"), table, "broken block")
    print("drive_fit: all tests pass")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--test"]:
            test()
        elif sys.argv[1:]:
            main(sys.argv[1:])
        else:
            sys.exit(USAGE)
    except (FitError, OSError) as error:
        sys.exit(f"drive_fit: {error}")
