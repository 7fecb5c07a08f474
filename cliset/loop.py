"""Loop gain from a broken-loop AC run"""

import cmath
import math


def phase_margin(frequency, return_ratio):
    """Return (unity-gain frequency, phase margin in degrees) of a return ratio.

    The return ratio is the loop gain with the sign that makes it positive and
    large at low frequency in a negative-feedback loop.
    """
    if len(frequency) != len(return_ratio) or len(frequency) < 2:
        raise ValueError("frequency and return ratio must be matching lists of two points or more")
    if abs(return_ratio[0]) <= 1:
        raise ValueError(f"the loop gain is {abs(return_ratio[0]):.3g} at the lowest frequency, so it never crosses unity")
    unwrapped, previous = [], None
    for value in return_ratio:
        angle = math.degrees(cmath.phase(value))
        if previous is not None:
            while angle - previous > 180:
                angle -= 360
            while angle - previous < -180:
                angle += 360
        unwrapped.append(angle)
        previous = angle
    for index in range(1, len(frequency)):
        low, high = abs(return_ratio[index - 1]), abs(return_ratio[index])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            crossing = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
            angle = unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            return crossing, 180 + angle
    raise ValueError("the loop gain never falls below unity in the swept range")
