import tomllib
from pathlib import Path

from . import rules

CONFIG = rules.ROOT / "signoff" / "umpire.toml"


class SpecificationError(Exception):
    pass


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecificationError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None


def load(path=CONFIG, root=rules.ROOT):
    """The corners and specification rows of a sign-off configuration, with those of the files it includes.

    Sign-off adds included files up, so the locked rows and the project's own rows are judged alike, and
    a path in include is relative to the project's root.
    """
    data = _read(path)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise SpecificationError(f"{path}: include must name a file or a list of files")
    corners, rows = [], []
    for name in included:
        part = _read(Path(root) / name)
        if "include" in part:
            raise SpecificationError(f"{name} includes a further file, which the project does not follow")
        corners += part.get("corner", [])
        rows += part.get("spec", [])
    corners += data.get("corner", [])
    rows += data.get("spec", [])

    # a corner may be split between files, its process and supply in one and its Liberty in another
    merged = {}
    for entry in corners:
        here = merged.setdefault(entry.get("name"), {})
        clash = [key for key in entry if key in here and here[key] != entry[key]]
        if clash:
            raise SpecificationError(f"{path}: corner {entry.get('name')} gives {clash[0]} twice")
        here.update(entry)

    names = [row.get("name") for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1}, key=str)
    if twice:
        raise SpecificationError(f"{path}: the row {twice[0]} is given twice")
    return {"corner": list(merged.values()), "spec": rows}
