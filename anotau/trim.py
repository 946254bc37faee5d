"""Trim code selection"""

import math


def _check_codes(f0_by_code):
    if not f0_by_code:
        raise ValueError("no trim codes given")
    for code, f0 in f0_by_code.items():
        if not math.isfinite(f0):
            raise ValueError(f"trim code {code} has a non-finite f0 ({f0})")


def best_code(f0_by_code, target=28e9):
    _check_codes(f0_by_code)
    if not math.isfinite(target):
        raise ValueError(f"the target f0 {target} is not finite")

    # pick the nearest f0, the lower code on a tie
    return min(sorted(f0_by_code), key=lambda code: abs(f0_by_code[code] - target))


def trim_steps(f0_by_code):
    _check_codes(f0_by_code)
    codes = sorted(f0_by_code)
    if codes != list(range(len(codes))):
        raise ValueError(f"trim codes {codes} are not contiguous from 0")
    if len(codes) < 2:
        raise ValueError("at least two trim codes are needed for a step")

    # step down from each code to the next
    steps = [f0_by_code[code] - f0_by_code[code + 1] for code in codes[:-1]]
    return min(steps), max(steps)
