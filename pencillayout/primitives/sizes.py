"""Size checks of the generators"""


def check_range(name, value, bounds, step=None, unit=""):
    """Refuse a value outside [low, high], or off its step, naming the parameter."""
    low, high = bounds
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} must be {low} to {high}, got {value}")
    if step and value % step:
        raise ValueError(f"{name} must be a multiple of {step}{unit}, got {value}")


def check_choice(name, value, choices):
    """Refuse a value that is not one of `choices`, naming the parameter."""
    if value not in choices:
        listed = ", ".join(str(choice) for choice in choices)
        raise ValueError(f"{name} must be one of {listed}, got {value}")
