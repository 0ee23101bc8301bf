"""Test cases listed as misses on signoff/pending run as strict xfails: a listed case that passes fails."""

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
PREFIX = "test:"


def listed_misses(pending: Path = PENDING) -> dict[str, str]:
    """test node id (file::name[param]) -> the reason on its pending row."""
    if not pending.is_file():
        raise pytest.UsageError(f"no pending list {pending}")
    found = {}
    for line in pending.read_text().splitlines():
        if line.startswith(PREFIX):
            key, _, reason = line.partition(" ")
            if not reason.strip():
                raise pytest.UsageError(f"pending row {key} gives no reason")
            found[key[len(PREFIX):]] = reason.strip()
    return found


# first, before -k or -m deselect any case
@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    seen = set()
    for item in items:
        if item.nodeid in misses:
            seen.add(item.nodeid)
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[item.nodeid]}"))
    # a row that names no collected test is stale, unless this run collected only some files
    unknown = set(misses) - seen
    collected_files = {item.nodeid.split("::")[0] for item in items}
    stale = sorted(key for key in unknown if key.split("::")[0] in collected_files
                   or not (PENDING.parent.parent / key.split("::")[0]).is_file())
    if stale:
        raise pytest.UsageError("pending rows name no test: " + ", ".join(stale))
