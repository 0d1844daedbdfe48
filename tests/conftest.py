import pytest


def pytest_configure(config):
    config.addinivalue_line("markers", "miss(name): a failing case of ours, listed as miss:NAME in signoff/pending")


# A listed miss must keep failing: once it passes, strict xfail fails the suite so the row is dropped.
def pytest_collection_modifyitems(items):
    for item in items:
        mark = item.get_closest_marker("miss")
        if mark:
            item.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"miss:{mark.args[0]} in signoff/pending"))
