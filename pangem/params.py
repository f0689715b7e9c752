# ==================================================================
# params.py  Reading a cell's parameter file
# ==================================================================
from pathlib import Path

from . import tech


class ParameterError(Exception):
    pass


def load(path):
    """The plain assignments of a parameter file, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: parameter file is missing")
    source = path.read_text()
    try:
        code = compile(source, str(path), "exec")
    except SyntaxError as error:
        raise ParameterError(f"{path}:{error.lineno}: garbled parameter file: {error.msg}") from None

    # Parameter files hold literals only, so no builtins are offered.
    names = {}
    try:
        exec(code, {"__builtins__": {}}, names)
    except Exception as error:
        raise ParameterError(f"{path}: garbled parameter file: {error}") from None
    params = {key: value for key, value in names.items() if not key.startswith("_")}

    if "kit" not in params:
        raise ParameterError(f"{path}: no kit named")
    try:
        tech.check_kit(params["kit"])
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from None
    return params


def take(params, path, names, optional=()):
    """Pick the named values, failing on a missing or unknown name."""
    known = set(names) | set(optional) | {"kit", "primitive"}
    unknown = sorted(set(params) - known)
    if unknown:
        raise ParameterError(f"{path}: unknown parameter {', '.join(unknown)}")
    missing = [name for name in names if name not in params]
    if missing:
        raise ParameterError(f"{path}: missing parameter {', '.join(missing)}")
    return {name: params[name] for name in list(names) + list(optional) if name in params}
