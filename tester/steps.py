import numpy as np

MOST_STEPS = 10001


def plan_steps(expected, span, step, rising=True):
    """TVT - VCM of each step, from expected - span to expected + span, or back down when not rising."""
    if not step > 0 or not span >= 0:
        raise ValueError(f"the step ({step}) must be positive and the span ({span}) not negative")
    half = int(np.floor(span / step + 1e-9))
    if 2 * half + 1 > MOST_STEPS:
        raise ValueError(f"{2 * half + 1} steps, more than {MOST_STEPS}")
    levels = [round(expected + index * step, 9) for index in range(-half, half + 1)]
    return levels if rising else levels[::-1]
