# ==============================================================================
# model.py  access time and bit-failure probability against supply
# ==============================================================================

import math

import numpy as np
from scipy import optimize, stats

# One bit in a million, and the 100 MHz cycle within which RDATA is valid
TARGET = 1e-6
CYCLE  = 10e-9

# Supplies over which Vmin is sought. Below the lowest sampled supply the
# fitted lines are extrapolated.
SEARCH_LOW_V  = 1.0
SEARCH_HIGH_V = 2.5
SEARCH_STEP_V = 0.001

# Bounds of the alpha-power fit. A stage that stops working near the lowest
# supply, such as the read of a one whose weak high nears the receiver trip,
# fits with Vt close to that supply, so Vt may reach 95 % of it.
VT_LIMITS    = (0.0, 1.5)
VT_SHARE     = 0.95
ALPHA_LIMITS = (0.5, 5.0)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# 1. Stage delay, alpha-power law
# ------------------------------------------------------------------------------

#   t(V) = k V / (V - Vt)^alpha

def alpha_power(supply, k, vt, alpha):
    supply = np.asarray(supply, dtype=float)
    return k * supply / (supply - vt) ** alpha


def fit_alpha_power(supplies, delays):
    """(k, Vt, alpha) of one stage, fitted to its delays in relative error."""
    supplies = np.asarray(supplies, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if supplies.shape != delays.shape or supplies.size < 3:
        raise ModelError("a stage needs a delay at three supplies or more")
    if not (np.all(np.isfinite(delays)) and np.all(delays > 0)):
        raise ModelError(f"stage delays must be positive, got {delays.tolist()}")

    vt_high = min(VT_LIMITS[1], VT_SHARE * supplies.min())

    def residual(parameters):
        k, vt, alpha = parameters
        return alpha_power(supplies, k, vt, alpha) / delays - 1.0

    start_alpha = 1.3
    start_vt = 0.5 * vt_high
    start_k = delays[0] * (supplies[0] - start_vt) ** start_alpha / supplies[0]
    result = optimize.least_squares(
        residual, [start_k, start_vt, start_alpha],
        bounds=([0.0, VT_LIMITS[0], ALPHA_LIMITS[0]], [np.inf, vt_high, ALPHA_LIMITS[1]]),
        x_scale=[start_k, 0.1, 0.1], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise ModelError(f"alpha-power fit failed: {result.message}")
    k, vt, alpha = (float(value) for value in result.x)
    return k, vt, alpha


def fit_error_pct(supplies, delays, parameters):
    """Largest relative error of a fit at its own points."""
    delays = np.asarray(delays, dtype=float)
    return float(100.0 * np.max(np.abs(alpha_power(supplies, *parameters) / delays - 1.0)))


# ------------------------------------------------------------------------------
# 2. Access time, the sum of the stages
# ------------------------------------------------------------------------------

#   t_access(V) = max over read cases of sum over stages t_stage(V)

def path_delay(stages, supply):
    """Sum of one read case's stage delays, stages as (k, Vt, alpha)."""
    return sum(alpha_power(supply, *parameters) for parameters in stages)


def access_time(cases, supply):
    """The slower read case, cases as {case: [(k, Vt, alpha), ...]}."""
    if not cases:
        raise ModelError("no read case")
    return max(path_delay(stages, supply) for stages in cases.values())


def error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError("the transistor access time must be positive")
    return 100.0 * abs(model - transistors) / transistors


# ------------------------------------------------------------------------------
# 3. Margin statistics, mean and sigma linear in supply
# ------------------------------------------------------------------------------

#   mean(V) = a0 + a1 V,  sigma(V) = b0 + b1 V

def line_fit(supplies, values):
    """(slope, intercept) of a straight line through the points."""
    slope, intercept = np.polyfit(np.asarray(supplies, dtype=float), np.asarray(values, dtype=float), 1)
    return float(slope), float(intercept)


def margin_fit(supplies, samples):
    """Mean and sigma lines of one margin from its samples at each supply."""
    if len(supplies) != len(samples) or len(supplies) < 2:
        raise ModelError("a margin needs samples at two supplies or more")
    means, sigmas = [], []
    for supply, values in zip(supplies, samples):
        values = np.asarray(values, dtype=float)
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise ModelError(f"margin samples at {supply} V are missing or not finite")
        means.append(float(np.mean(values)))
        sigmas.append(float(np.std(values, ddof=1)))
    return {"mean_v": means, "sigma_v": sigmas,
            "mean_fit": line_fit(supplies, means), "sigma_fit": line_fit(supplies, sigmas)}


def line(fit, supply):
    slope, intercept = fit
    return slope * np.asarray(supply, dtype=float) + intercept


# ------------------------------------------------------------------------------
# 4. Read within the cycle
# ------------------------------------------------------------------------------

#   t(V, d) = k V / (V - Vt - d)^alpha, with (k, Vt, alpha) fitted to the
#   mean read time and d the threshold shift that gives each sample its time
#   d = V - Vt - (k V / t)^(1 / alpha)
#   P(read fails) = Phi(-(V - Vt - (k V / b)^(1 / alpha) - mean_d) / sigma_d)
#   b(V) = CYCLE - t_clk_rwl(V)

def threshold_shift(supply, times, parameters):
    """Shift of the fitted stop supply that gives each read time."""
    k, vt, alpha = parameters
    times = np.asarray(times, dtype=float)
    return supply - vt - (k * supply / times) ** (1.0 / alpha)


def read_fit(supplies, samples, clk_rwl):
    """Read time law and threshold-shift lines of one read case.

    samples holds the RWL-to-RDATA times at each supply, and clk_rwl the
    (k, Vt, alpha) of the nominal clock-to-RWL stage.
    """
    if len(supplies) != len(samples) or len(supplies) < 3:
        raise ModelError("a read needs samples at three supplies or more")
    means, sigmas, shifts = [], [], []
    for supply, values in zip(supplies, samples):
        values = np.asarray(values, dtype=float)
        if values.size < 2 or not (np.all(np.isfinite(values)) and np.all(values > 0)):
            raise ModelError(f"read time samples at {supply} V are missing, not finite or not positive")
        means.append(float(np.mean(values)))
        sigmas.append(float(np.std(values, ddof=1)))
    parameters = fit_alpha_power(supplies, means)
    for supply, values in zip(supplies, samples):
        shifts.append(threshold_shift(supply, values, parameters))
    return {"mean_s": means, "sigma_s": sigmas, "time_fit": parameters, "clk_rwl": tuple(clk_rwl),
            "shift_mean_v": [float(np.mean(values)) for values in shifts],
            "shift_sigma_v": [float(np.std(values, ddof=1)) for values in shifts],
            "mean_fit": line_fit(supplies, [np.mean(values) for values in shifts]),
            "sigma_fit": line_fit(supplies, [np.std(values, ddof=1) for values in shifts])}


def read_budget(fit, supply):
    """Time left for RWL to RDATA once the clock has raised RWL."""
    k, vt, alpha = fit["clk_rwl"]
    supply = np.asarray(supply, dtype=float)
    with np.errstate(invalid="ignore", divide="ignore"):
        clk_rwl = np.where(supply > vt, alpha_power(np.maximum(supply, vt + 1e-9), k, vt, alpha), np.inf)
    return CYCLE - clk_rwl


def read_headroom(fit, supply):
    """Threshold shift that a nominal read could take and still end within the budget."""
    k, vt, alpha = fit["time_fit"]
    supply = np.asarray(supply, dtype=float)
    budget = read_budget(fit, supply)
    with np.errstate(invalid="ignore", divide="ignore"):
        stop = vt + (k * supply / np.maximum(budget, 1e-30)) ** (1.0 / alpha)
    return np.where(budget > 0, supply - stop, -np.inf)


def read_time(fit, supply):
    """Nominal clock-to-RDATA of the read, infinite below its stop supply."""
    k, vt, alpha = fit["time_fit"]
    supply = np.asarray(supply, dtype=float)
    with np.errstate(invalid="ignore", divide="ignore"):
        rwl_rdata = np.where(supply > vt, alpha_power(np.maximum(supply, vt + 1e-9), k, vt, alpha), np.inf)
    return CYCLE - read_budget(fit, supply) + rwl_rdata


# ------------------------------------------------------------------------------
# 5. Failure probability, a normal tail for each operation
# ------------------------------------------------------------------------------

#   P(margin < 0) = Phi(-mean / sigma)
#   P_bit = 1 - prod(1 - P_i)

# A fitted sigma line may cross zero far outside its samples, so it is held
# to a small positive floor there.
SIGMA_FLOOR_V = 1e-4


def tail(mean, sigma):
    sigma = np.maximum(np.asarray(sigma, dtype=float), SIGMA_FLOOR_V)
    return stats.norm.sf(np.asarray(mean, dtype=float) / sigma)


def margin_failure(fits, supply):
    """Failure of one operation, a margin or a read within the cycle."""
    if "time_fit" in fits:
        return tail(read_headroom(fits, supply) - line(fits["mean_fit"], supply), line(fits["sigma_fit"], supply))
    return tail(line(fits["mean_fit"], supply), line(fits["sigma_fit"], supply))


def bit_failure(terms, supply):
    """Probability that a bit fails any of its operations at the supply."""
    log_pass = sum(np.log1p(-np.minimum(margin_failure(fits, supply), 1.0 - 1e-16))
                   for fits in terms.values())
    return -np.expm1(log_pass)


# ------------------------------------------------------------------------------
# 6. Vmin, the supply of one failing bit in a million
# ------------------------------------------------------------------------------

def vmin(terms, target=TARGET, low=SEARCH_LOW_V, high=SEARCH_HIGH_V):
    """(Vmin, bound), bound "at least" or "at most" when the search edge is hit.

    Vmin is the lowest supply above which every supply in the search range
    fails fewer bits than the target.
    """
    if not terms:
        raise ModelError("no failure term")
    grid = np.arange(low, high + SEARCH_STEP_V / 2, SEARCH_STEP_V)
    failing = bit_failure(terms, grid) > target
    if failing[-1]:
        return float(high), "at least"
    if not failing.any():
        return float(low), "at most"
    last = int(np.nonzero(failing)[0][-1])

    def excess(supply):
        return math.log10(max(float(bit_failure(terms, supply)), 1e-300)) - math.log10(target)

    return float(optimize.brentq(excess, grid[last], grid[last + 1], xtol=1e-6)), ""
