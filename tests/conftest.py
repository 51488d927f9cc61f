import klayout.db as db
import pytest

from motcap import tech


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout
