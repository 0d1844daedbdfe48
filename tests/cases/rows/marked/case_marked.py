import pytest


@pytest.mark.miss("listed_case")
def test_listed_case():
    assert False
