import os


class BenchError(ValueError):
    pass


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(name):
    text = setting(name)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
