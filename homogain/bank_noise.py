"""Row noise of the bank, an estimate from .noise

Row noise is every noise source outside a column's own devices (the column,
its pixel and its next stage): the bias generator, the groups' regenerators,
the lines and rails, the tester's levels, and the other columns through the
nodes they share. It is referred to the input as the channel's noise
estimate is: the reset phase through the charge that SN keeps, the amplify
phase through what the next stage holds, divided by the channel's gain that
the bench measures.
"""

import math
from pathlib import Path

from homogain.noise import check_gain, estimate_terms, read_parts
from homogain.table import MeasurementError, read_scalars

# The far column sits at the end of every shared line.
COLUMNS = ("far",)
SCALARS = [f"{name}_{column}{unit}" for column in COLUMNS
           for name, unit in (("noise_reset", "_v"), ("noise_signal", "_v"), ("cs", "_f"), ("cp", "_f"),
                              ("cl", "_f"), ("vref_gain", ""))] + ["channel_gain", "cf_f"]

# The gain from VREF to VOUT in the amplify phase is 1 + (Cs + Cp)/Cf, about
# 5.3 at gain 4. Outside this window, in units of 1 + Cs/Cf (4.8 to 6.0 at
# gain 4), the OTA does not hold its loop at the operating point, and the
# .noise there is not valid.
VREF_GAIN_WINDOW = (0.96, 1.2)
ESTIMATE_NOTE = ("row noise is an estimate from .noise at the held reset and amplify operating points,"
                 " not a periodic noise analysis of the clocked bank; the column's own estimate adds kT/C")

# shared sources by instance path, for the contributor figures
SHARED_GROUPS = (("xbank.xbias.", "bias"), ("xbank.xgb", "group_bias"), ("xrvref.", "vref_level"))


def own_prefixes(column):
    """Return the instance prefixes of a column's own devices."""
    return (f"xbank.x{column}.", f"xbank.xpix_{column}.", f"xbank.xnext_{column}.")


def split_parts(parts, column):
    """Return (own, shared) noise parts of a column's reading."""
    own, shared = {}, {}
    for instance, value in parts.items():
        target = own if instance.startswith(own_prefixes(column)) else shared
        target[instance] = value
    if not own or not shared:
        raise MeasurementError(f"the {column} column's noise has no {'own' if not own else 'shared'} sources")
    return own, shared


def rms(values):
    return math.sqrt(sum(value ** 2 for value in values))


def shared_groups(shared, scale):
    """Return the shared parts by group, times scale, in uV."""
    powers = {group: 0.0 for _, group in SHARED_GROUPS}
    powers["other"] = 0.0
    for instance, value in shared.items():
        group = next((name for prefix, name in SHARED_GROUPS if instance.startswith(prefix)), "other")
        powers[group] += value ** 2
    return {group: 1e6 * scale * math.sqrt(power) for group, power in powers.items()}


def column_estimate(noise_reset, noise_signal, next_stage, cs, cf, cp, cl, gain, temp_c):
    """Return the column's input-referred noise estimate in V, as the channel's noise row makes it."""
    terms = estimate_terms(noise_reset, noise_signal, cs, cf, cp, cl, gain, temp_c, next_stage)
    return math.sqrt(terms["reset"] ** 2 + terms["signal"] ** 2 + terms["sample"] ** 2)


def bank_noise_figures(values, parts, temp_c):
    """Return the row noise figures from the scalars and the parts {(phase, column): (total, parts)}."""
    figures = {}
    fractions = []
    gain, cf = values["channel_gain"], values["cf_f"]
    for column in COLUMNS:
        cs, cp, cl = values[f"cs_{column}_f"], values[f"cp_{column}_f"], values[f"cl_{column}_f"]
        if min(cs, cf, cl) <= 0 or cp < 0:
            raise MeasurementError(f"the {column} column's cs_f, cf_f and cl_f must be positive"
                                   " and cp_f not negative")
        check_gain(gain, cs, cf)

        # check that the OTA holds its loop
        vref_gain = values[f"vref_gain_{column}"]
        low, high = ((1 + cs / cf) * bound for bound in VREF_GAIN_WINDOW)
        if not low <= vref_gain <= high:
            raise MeasurementError(f"the {column} column's gain from VREF is {vref_gain:.4g}, outside {low:.4g} to"
                                   f" {high:.4g}, so its OTA does not hold its loop and its .noise is not valid")
        own_reset, shared_reset = split_parts(parts[("reset", column)][1], column)
        own_signal, shared_signal = split_parts(parts[("signal", column)][1], column)

        # the row's share, referred to the input
        row_reset = rms(shared_reset.values())
        row_signal = rms(shared_signal.values()) / gain
        row = math.sqrt(row_reset ** 2 + row_signal ** 2)

        # the column's own estimate, with kT/C
        next_stage = rms(value for instance, value in own_signal.items()
                         if instance.startswith(f"xbank.xnext_{column}."))
        column_total = column_estimate(values[f"noise_reset_{column}_v"], values[f"noise_signal_{column}_v"],
                                       next_stage, cs, cf, cp, cl, gain, temp_c)
        figures[f"row_noise_{column}_uv"] = 1e6 * row
        figures[f"row_reset_{column}_uv"] = 1e6 * row_reset
        figures[f"row_signal_{column}_uv"] = 1e6 * row_signal
        figures[f"column_noise_{column}_uv"] = 1e6 * column_total
        for group, value in shared_groups(shared_reset, 1.0).items():
            figures[f"row_reset_{column}_{group}_uv"] = value
        for group, value in shared_groups(shared_signal, 1.0 / gain).items():
            figures[f"row_signal_{column}_{group}_uv"] = value
        fractions.append(row / column_total)
    figures["row_noise_fraction"] = max(fractions)
    return figures


def measure_bank_noise(run_dir, temp_c):
    run_dir = Path(run_dir)
    values = read_scalars(run_dir / "run.log", SCALARS)
    parts = {}
    for phase in ("reset", "signal"):
        for column in COLUMNS:
            name = f"noise_{phase}_{column}"
            total, found = read_parts(run_dir / f"{name}_parts.txt")
            if not math.isclose(values[f"{name}_v"], total, rel_tol=1e-4):
                raise MeasurementError(f"{name}_v is {values[f'{name}_v']:.6g} V but its parts file has {total:.6g} V")
            parts[(phase, column)] = (total, found)
    return bank_noise_figures(values, parts, temp_c)
