TOLERANCE_NS = 0.001
BRACKET_STEPS = 10
ILLINOIS_STEPS = 24


class SearchError(Exception):
    pass


def narrow(first, second, tolerance):
    # a bracket as wide as the tolerance, up to rounding, is narrow enough
    return abs(first - second) <= tolerance * (1 + 1e-9)


def boundary(measure, start, step, low=None, high=None, tolerance=TOLERANCE_NS,
             bracket_steps=BRACKET_STEPS, illinois_steps=ILLINOIS_STEPS):
    """Least x at which measure(x) >= 0, for a measure that passes at large x.

    The search steps away from start in steps that double until the sign
    changes, then narrows the bracket by the Illinois method until it is no
    wider than tolerance. It returns the passing end, so the value has been
    simulated and passed."""
    value = measure(start)
    direction = -1 if value >= 0 else 1
    last, bracket = (start, value), None
    for count in range(bracket_steps):
        x = last[0] + direction * step * 2 ** count
        # a step past a bound stops at it, and the search ends there without a bracket
        if low is not None and x < low:
            if last[0] <= low:
                break
            x = low
        if high is not None and x > high:
            if last[0] >= high:
                break
            x = high
        point = (x, measure(x))
        if (point[1] >= 0) != (last[1] >= 0):
            bracket = (last, point) if point[1] >= 0 else (point, last)
            break
        last = point
    if bracket is None:
        raise SearchError(f"no bracket from {start:.6g} ns in {bracket_steps} doubling steps of {step:.6g} ns")

    (fail_x, fail_value), (pass_x, pass_value) = bracket
    kept = 0
    for _ in range(illinois_steps):
        if narrow(pass_x, fail_x, tolerance):
            return pass_x
        x = (fail_x * pass_value - pass_x * fail_value) / (pass_value - fail_value)
        if not min(fail_x, pass_x) < x < max(fail_x, pass_x):
            x = (fail_x + pass_x) / 2
        found = measure(x)
        if found == 0:
            return x
        if found > 0:
            pass_x, pass_value = x, found
            # the failing end stayed twice, so its weight is halved
            if kept > 0:
                fail_value /= 2
            kept = 1
        else:
            fail_x, fail_value = x, found
            if kept < 0:
                pass_value /= 2
            kept = -1
    if narrow(pass_x, fail_x, tolerance):
        return pass_x
    raise SearchError(f"no convergence to {tolerance * 1000:.3g} ps in {illinois_steps} Illinois steps, "
                      f"bracket {min(fail_x, pass_x):.6g} to {max(fail_x, pass_x):.6g} ns")
