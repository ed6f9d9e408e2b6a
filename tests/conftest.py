import pytest

from kulmo.catalogue import new_layout


@pytest.fixture
def layout():
    return new_layout()
