import numpy as np

LSB_MV = 25.0
INL_LIMIT_LSB = 0.5


def reads_above(level, transition):
    return level >= transition


def bisect(transition, half_window, steps):
    low = np.full_like(transition, -half_window)
    high = np.full_like(transition, half_window)

    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = reads_above(middle, transition)
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)

    return 0.5 * (low + high)


def bracketed(transition, half_window):
    return ~reads_above(-half_window, transition) & reads_above(half_window, transition)


# PLANTED TRANSITIONS, IN LSB FROM THE NOMINAL THRESHOLD
planted = np.array([0.8, 2.3])

# FIRST PLAN, THEN THE WIDER WINDOW WITH ITS BRACKET CHECK
for half_window, steps, check in ((0.5, 6, False), (2.0, 8, True)):
    resolution = 2 * half_window / 2**steps
    found = bisect(planted, half_window, steps)
    inside = bracketed(planted, half_window)
    row_passes = (np.abs(found) <= INL_LIMIT_LSB) & (inside | (not check))
    print(
        f"window +-{half_window:g} LSB, {steps} steps, resolution 1/{round(1 / resolution)} LSB,"
        f" bracket check {'on' if check else 'off'}"
    )

    for true, estimate, ok, passes in zip(planted, found, inside, row_passes):
        print(
            f"  planted {true:+.3f} LSB  found {estimate:+.4f} LSB ({estimate * LSB_MV:+.2f} mV)"
            f"  error {estimate - true:+.4f} LSB  bracketed {'yes' if ok else 'no'}"
            f"  inl row {'passes' if passes else 'fails'}"
        )
