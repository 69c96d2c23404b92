"""The logic bench's case list, with each sweep expanded into one case per ratio."""

import tomllib


class CaseListError(ValueError):
    pass


def read(path):
    """Every case of the list at path, in order, sweeps last."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseListError(f"{path}: {error}") from None
    cases = list(data.get("case", []))
    for sweep in data.get("sweep", []):
        try:
            first, last = sweep["ratios"]
            name = sweep["name"]
        except (KeyError, TypeError, ValueError):
            raise CaseListError(f"{path}: a sweep needs a name and ratios = [first, last]") from None
        for ratio in range(first, last + 1):
            entry = {key: value for key, value in sweep.items() if key != "ratios"}
            entry.update(name=f"{name}_{ratio}", ratio=ratio, seed=sweep.get("seed", 0) + ratio)
            cases.append(entry)
    names = [case.get("name") for case in cases]
    if not cases or None in names or len(set(names)) != len(names):
        raise CaseListError(f"{path}: every case needs a name of its own")
    return cases
