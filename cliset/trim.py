"""Production gain trim"""

import math

CODE_MIN = 0
CODE_MAX = 31


class TrimError(ValueError):
    """A tester reading that cannot be used for the trim fit."""


class TrimRangeError(TrimError):
    """The target gain lies outside what the trim codes can reach."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


def reading(value, name="reading"):
    """Return a tester gain reading as a positive finite float, or raise TrimError."""
    if isinstance(value, bool):
        raise TrimError(f"{name} is a truth value, not a gain: {value!r}")
    try:
        gain = float(value.strip()) if isinstance(value, str) else float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(gain):
        raise TrimError(f"{name} is not finite: {value!r}")
    if gain <= 0:
        raise TrimError(f"{name} must be a positive gain: {value!r}")
    return gain


def fit(gain_low, gain_high, code_low=CODE_MIN, code_high=CODE_MAX):
    """Fit 1/gain = offset + slope * code through two readings; return (offset, slope)."""
    low = reading(gain_low, f"gain at code {code_low}")
    high = reading(gain_high, f"gain at code {code_high}")
    if code_high == code_low:
        raise TrimError("the two readings must be taken at different codes")

    # Reject readings equal within a part in a million, because the fit then has no slope
    if abs(1 / low - 1 / high) <= 1e-6 / max(low, high):
        raise TrimError(f"readings at codes {code_low} and {code_high} are equal ({low!r}), so the trim has no effect")

    slope = (1 / high - 1 / low) / (code_high - code_low)
    offset = 1 / low - slope * code_low
    return offset, slope


def ideal_code(gain_low, gain_high, target=20.0, code_low=CODE_MIN, code_high=CODE_MAX):
    """Return the real-valued code at which the fitted gain equals the target."""
    target = reading(target, "target gain")
    offset, slope = fit(gain_low, gain_high, code_low, code_high)
    return (1 / target - offset) / slope


def choose_code(gain_low, gain_high, target=20.0, code_low=CODE_MIN, code_high=CODE_MAX):
    """Return the trim code nearest to the target gain from readings at the two end codes.

    Raises TrimRangeError, carrying the nearest reachable code, when the target
    lies more than half a step beyond either end of the code range.
    """
    exact = ideal_code(gain_low, gain_high, target, code_low, code_high)
    code = int(math.floor(exact + 0.5))
    if code < CODE_MIN or code > CODE_MAX:
        nearest = min(max(code, CODE_MIN), CODE_MAX)
        raise TrimRangeError(f"target gain {target} needs code {exact:.2f}, outside {CODE_MIN} to {CODE_MAX}", nearest)
    return code


def gain_at(code, gain_low, gain_high, code_low=CODE_MIN, code_high=CODE_MAX):
    """Return the gain that the fit predicts at a code."""
    offset, slope = fit(gain_low, gain_high, code_low, code_high)
    return 1 / (offset + slope * code)


def main(argv=None):
    """Print the trim code for two tester readings given on the command line."""
    import argparse

    parser = argparse.ArgumentParser(description="Choose the Cliset gain trim code from two tester readings.")
    parser.add_argument("gain_code0", help="gain measured at code 0")
    parser.add_argument("gain_code31", help="gain measured at code 31")
    parser.add_argument("--target", default="20.0", help="target gain in V/V (default 20)")
    args = parser.parse_args(argv)
    try:
        print(choose_code(args.gain_code0, args.gain_code31, args.target))
    except TrimError as error:
        parser.exit(2, f"trim: {error}\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
