# ============================================================================
# units.py                 engineering-notation values from the command line
# ============================================================================

import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}

PATTERN = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg]?)$")


class InputError(ValueError):
    pass


def parse_value(name, text):
    match = PATTERN.match(text.strip().lower())
    if not match:
        raise InputError(f"{name}: '{text}' is not a number (use forms like 50k, 3.7p)")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if value <= 0:
        raise InputError(f"{name}: {text} must be positive")
    return value


def parse_assignments(arguments, required):
    values = {}
    for argument in arguments:
        if "=" not in argument:
            raise InputError(f"'{argument}' is not of the form NAME=VALUE")
        name, text = argument.split("=", 1)
        name = name.strip().upper()
        if name not in required:
            raise InputError(f"unknown value {name} (expected {', '.join(required)})")
        values[name] = parse_value(name, text)
    missing = [name for name in required if name not in values]
    if missing:
        raise InputError(f"missing value {', '.join(missing)}")
    return values
