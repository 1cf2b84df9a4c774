import pytest

from bench.slicer import PLANTED_CELL, parse_plants, planted_cell

NETLIST = """* cells
.subckt sr_latch s r q qb vdd vss
Ninp q s vss vss nmos_lvt l=20n nfin=2
.ends sr_latch
.subckt strongarm inp inn clk outp outn vdd vss
Ninp xp inp tail vss nmos_lvt l=20n nfin=12
Ninn xn inn tail vss nmos_lvt l=20n nfin=12
Nauxp xp gp tail vss nmos_lvt l=20n nfin=24 $ twice the input pair
Nauxp_1 xp gp tail vss nmos_lvt l=20n nfin=24
.ends strongarm
"""


# plant entries

def test_plants_read_in_volts_with_their_sign():
    assert parse_plants("Nauxp=0.01") == {"Nauxp": 0.01}
    assert parse_plants(" Ninp = -0.01 , Nauxn=2e-3") == {"Ninp": -0.01, "Nauxn": 0.002}


@pytest.mark.parametrize("text", ["", "Nauxp", "Nauxp=", "Nauxp=ten", "Xslicer=0.01", "Nauxp=10",
                                  "Nauxp=nan", "Nauxp=0.01,nauxp=0.02", "Nauxp=0.01,"])
def test_garbled_plants_fail(text):
    with pytest.raises(ValueError):
        parse_plants(text)


# planted subcircuit

def test_only_the_named_device_of_the_slicer_is_planted():
    text = planted_cell(NETLIST, {"Ninp": 0.01})
    lines = text.splitlines()
    assert lines[0] == f".subckt {PLANTED_CELL} inp inn clk outp outn vdd vss"
    assert lines[-1] == f".ends {PLANTED_CELL}"
    assert lines[1] == "Ninp xp inp tail vss nmos_lvt l=20n nfin=12 delvtrand=0.01"
    assert [line for line in lines if "delvtrand" in line] == [lines[1]]
    assert "sr_latch" not in text


def test_a_negative_plant_goes_before_the_comment_and_names_match_whole():
    lines = planted_cell(NETLIST, {"nauxp": -0.01}).splitlines()
    assert lines[3] == "Nauxp xp gp tail vss nmos_lvt l=20n nfin=24 delvtrand=-0.01 $ twice the input pair"
    assert "delvtrand" not in lines[4]


def test_a_device_missing_from_the_slicer_fails():
    with pytest.raises(ValueError, match="Nlatn"):
        planted_cell(NETLIST, {"Ninp": 0.01, "Nlatn": 0.01})


@pytest.mark.parametrize("netlist", ["", NETLIST.replace(".ends strongarm", ""), NETLIST + NETLIST,
                                     NETLIST.replace("nfin=12\nNinn", "nfin=12 delvtrand=0.002\nNinn")])
def test_a_missing_or_garbled_netlist_fails(netlist):
    with pytest.raises(ValueError):
        planted_cell(netlist, {"Ninp": 0.01})
