import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "sizing" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

WRDATA = """ v-sweep        n015_id        n015_gm
 0.0000000e+00  9.9447013e-13  2.4260943e-12
 6.0000000e-01  3.8572812e-07  8.4453839e-06
 1.2000000e+00  1.4530459e-04  4.5641632e-04
"""


def test_known_answer():
    data = gmid.parse_wrdata(WRDATA, ["v-sweep", "n015_id", "n015_gm"])
    assert list(data["v-sweep"]) == [0.0, 0.6, 1.2]
    assert data["n015_id"][1] == pytest.approx(3.8572812e-07)
    assert data["n015_gm"][2] == pytest.approx(4.5641632e-04)


@pytest.mark.parametrize("text, expected", [
    (WRDATA.replace("8.4453839e-06", "8.44538#9e-06"), ["n015_gm"]),
    (WRDATA.replace(" 2.4260943e-12", ""), ["n015_gm"]),
    (WRDATA.replace("n015_gm", "n015_gds"), ["n015_gm"]),
    (WRDATA.replace("4.5641632e-04", "nan"), ["n015_gm"]),
    (WRDATA.splitlines()[0], ["n015_gm"]),
    ("", ["n015_gm"]),
])
def test_bad_input_raises(text, expected):
    with pytest.raises(ValueError):
        gmid.parse_wrdata(text, expected)
