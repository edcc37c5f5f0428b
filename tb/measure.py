"""Settling of the plant's phase error."""
import math


def settle_time(errors, limit, hold):
    """Time of the first REF edge of the final run of phase errors within +-limit.

    errors is a list of (time, error) in seconds, rising in time. The final run must
    hold at least `hold` samples, or the error has not been seen to settle."""
    if hold < 1 or not limit > 0:
        raise ValueError(f"hold {hold} and limit {limit} must be positive")
    times = []
    for item in errors:
        if len(item) != 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in item):
            raise ValueError(f"phase error sample {item!r} is not a pair of finite numbers")
        times.append(item[0])
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("phase error samples do not rise in time")
    run = 0
    for time, error in reversed(errors):
        if abs(error) > limit:
            break
        run += 1
    if run < hold:
        raise ValueError(f"only the last {run} of {len(errors)} samples lie within "
                         f"{limit * 1e12:.0f} ps, fewer than {hold}")
    return errors[len(errors) - run][0]
