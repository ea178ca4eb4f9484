"""Template field checks."""


def check_fields(needed: set, given, where: str, error_class):
    """Fail on a field that a template reads and is not given, and on one given that it does not read."""
    missing = sorted(set(needed) - set(given))
    if missing:
        raise error_class(f"{where}: the template field {', '.join(missing)} is missing")
    unknown = sorted(set(given) - set(needed))
    if unknown:
        raise error_class(f"{where}: the template reads no field {', '.join(unknown)}")
